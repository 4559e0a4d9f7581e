#!/bin/sh
set -e
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
work="${FLOW_WORK:-$root/build/flow}"

# Yosys's abc hangs with a long TMPDIR or without a terminal type.
export TMPDIR=/tmp
export TERM=xterm

# Idle OpenMP threads sleep, because spinning ones multiplied the placer's CPU
# time on a loaded machine.
export OMP_WAIT_POLICY=passive

rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="$(nproc)" \
  "$@"
