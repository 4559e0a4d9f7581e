#!/bin/sh
# Prints the CPU time of the ngspice run that calls it through its shell command.
# The simulator is the nearest ngspice among this script's ancestors.
process=$PPID
while [ -n "$process" ] && [ "$process" -gt 1 ]; do
  if [ "$(ps -o comm= -p "$process")" = ngspice ]; then
    seconds=$(ps -o times= -p "$process" | tr -d ' ')
    case "$seconds" in
      ''|*[!0-9]*) break ;;
    esac
    echo "cpu_s = $seconds"
    exit 0
  fi
  process=$(ps -o ppid= -p "$process" | tr -d ' ')
done
echo "error: no ngspice process above $$"
exit 1
