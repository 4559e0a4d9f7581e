XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3
READ_RUN := build/signoff/read

.PHONY: all netlists cases layout png read unit test check clean

all: netlists cases layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# LAYOUT
# Each drawing takes a few seconds, so all are redone on every call. Every script runs
# in its own folder, because the kit's generators write one .mag file for each device.
LAYOUTS := $(sort $(wildcard layout/*.tcl))

layout: netlists build/colcore/nr_colcore.spice build/wlstrip/nr_wlstrip.spice
	@mkdir -p build/layout
	rm -rf build/layout/*
	@for script in $(LAYOUTS); do \
	  name=$$(basename $$script .tcl); mkdir -p build/layout/$$name; \
	  ( cd build/layout/$$name && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$$script > magic.log 2>&1 ) \
	    || { tail -20 build/layout/$$name/magic.log; exit 1; }; \
	  grep "^$$name:" build/layout/$$name/magic.log || exit 1; \
	  mv build/layout/$$name/$$name.gds build/layout/ && test -s build/layout/$$name.gds || exit 1; \
	done

build/colcore/nr_colcore.spice: build/xschem/nr_dac.spice build/xschem/nr_colsel.spice build/xschem/nr_sense.spice spice/nr_colcore.sp
	@mkdir -p build/colcore
	cat $^ > $@

build/wlstrip/nr_wlstrip.spice: build/xschem/nr_wldrv.spice spice/nr_wlstrip.sp
	@mkdir -p build/wlstrip
	cat $^ > $@

png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/nr_colcore.gds $(LYP) doc/nr_colcore.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/nr_wlstrip.gds $(LYP) doc/nr_wlstrip.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/nr_bias.gds $(LYP) doc/nr_bias.png

# ARRAY CELLS
cases: build/cases/array_cells.sp

build/cases/array_cells.sp: tests/cases/checkerboard.txt tools/cells.py
	$(PYTHON) tools/cells.py $< $@

# READ ON TRANSISTORS
# The word tables are printed whatever the rows say, and each row that missed after them.
read: all
	@echo "== reading the checkerboard and its inverse at tt, about 9 CPU minutes"
	@signoff sim signoff/nouread.toml array --corner tt --out $(READ_RUN) > build/read.log 2>&1; status=$$?; \
	  grep -h -A16 ' words, Q15 to Q0$$' $(READ_RUN)/spec/array/tt/post.log 2>/dev/null \
	    || { echo "no word table in $(READ_RUN)/spec/array/tt/post.log"; [ $$status -ne 0 ] || status=1; }; \
	  grep -h '^cpu_s = \|^time_points = ' $(READ_RUN)/spec/array/tt/run.log 2>/dev/null; \
	  if [ $$status -ne 0 ]; then \
	    echo "== the read run failed (status $$status)"; \
	    grep '^row .*, missed' build/read.log || tail -20 build/read.log; \
	  fi; \
	  exit $$status

# SEQUENCER
.PHONY: reset seq flow

reset:
	$(PYTHON) benches/logic.py reset

# The seq bench runs the model's block simulations at tt for its parameters
seq:
	signoff sim signoff/nouread.toml seq --corner tt --out build/logic/seq

# Routed netlist: build/flow/results/sky130hd/nouread_seq/base/6_final.v
flow:
	$(PYTHON) benches/flow.py

# DATASHEET PLOTS
# The curves at tt, and the access time and pulse widths at every corner
.PHONY: plots

plots: all
	signoff sim signoff/nouread.toml curves --corner tt --out build/plots/curves
	signoff sim signoff/nouread.toml access --corner tt,ss,ff,sf,fs -j 5 --out build/plots/access
	signoff sim signoff/nouread.toml delay --corner tt,ss,ff,sf,fs -j 5 --out build/plots/delay
	$(PYTHON) tools/plots.py build/plots doc

# MODEL RECORDS
# Each corner's parameter file comes from a run of the model bench, which is made only
# where it is missing.
MODEL_CORNERS := tt ss ff sf fs
.PHONY: model-records

model-records:
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  test -s build/model/$$corner/spec/model/$$corner/model.params || \
	    signoff sim signoff/nouread.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) tools/model_records.py $(MODEL_CORNERS) > build/model/records.md
	@cat build/model/records.md

# START-UP ON TRANSISTORS
# The routed sequencer wakes the macro from standby and walks every word at tt, outside CI
# (doc/startup.md). At N_WAKE = 256 the run would take over four CPU hours at its 0.1 ns steps, so a copy
# with a shorter wait is routed by the same flow script into build/startup/flow. 120 cycles
# at 20 MHz keep N_WAKE's rule, twice the wake time of 2.91 us at ss.
STARTUP_WAKE := 120
STARTUP_ROUTED := build/startup/flow/results/sky130hd/nouread_seq/base/6_final.v
STARTUP_STAMP := build/startup/flow/n_wake_$(STARTUP_WAKE)
STARTUP_RUN := build/startup/sim/spec/startup/tt
.PHONY: startup

startup: all build/startup/nouread_seq.sp build/startup/cells.sp
	signoff sim signoff/nouread.toml startup --corner tt --out build/startup/sim
	SIGNOFF_DIR=$(STARTUP_RUN) SIGNOFF_VDD=1.8 $(PYTHON) benches/startupcheck.py
	@grep -h '^cpu_s = ' $(STARTUP_RUN)/run.log

$(STARTUP_STAMP): rtl/nouread_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc
	@mkdir -p build/startup
	FLOW_WORK=$(CURDIR)/build/startup/flow sh flow/run.sh NUM_CORES=2 \
	  VERILOG_TOP_PARAMS="N_WAKE $(STARTUP_WAKE)" > build/startup/flow.log 2>&1 \
	  || { tail -30 build/startup/flow.log; exit 1; }
	@test -s $(STARTUP_ROUTED)
	echo ".param n_wake=$(STARTUP_WAKE)" > build/startup/walk.sp
	touch $@

build/startup/nouread_seq.sp: $(STARTUP_STAMP) tools/verilog_spice.py
	$(PYTHON) tools/verilog_spice.py $(STARTUP_ROUTED) $@ --ports clk,rst_n,en,re,a,q,sdo,sdo_valid,done

build/startup/cells.sp: tests/cases/seq_pattern.txt tools/cells.py
	$(PYTHON) tools/cells.py $< $@

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -v

# The CPU time of each bench run is printed after the verdict, from the runs' logs. Command
# benches print theirs in command.log. The last line gives the CPU time of everything that
# the target ran: the build, the unit tests, both configurations and their faults.
test:
	@$(PYTHON) tools/cputotal.py $(MAKE) --no-print-directory check

check: all unit
	$(PYTHON) tools/capm_check.py --work build/capm build/layout/*.gds
	@echo "== signoff/pending"
	@cat signoff/pending
	@signoff run signoff/colcore.toml; core=$$?; \
	  signoff run signoff/wlstrip.toml; strip=$$?; \
	  signoff run signoff/bias.toml; bias=$$?; \
	  signoff run signoff/slowhot.toml; hot=$$?; \
	  signoff run signoff/nouread.toml; status=$$?; \
	  echo "== CPU time of each bench of nouread, all its runs"; \
	  grep -H '^cpu_s = ' build/signoff/nouread/spec/*/*/run.log build/signoff/nouread/spec/*/*/command.log \
	    | sed 's|build/signoff/nouread/spec/||; s|/.*= | |' \
	    | awk '{ runs[$$1]++; cpu[$$1] += $$2; total += $$2 } \
	      END { for (b in runs) printf "%-10s %4d runs %7.1f CPU minutes\n", b, runs[b], cpu[b] / 60; \
	            printf "benches: %.1f CPU minutes in the benches of nouread\n", total / 60 }' | sort -k4 -rn; \
	  [ $$core -ne 0 ] && exit $$core; [ $$strip -ne 0 ] && exit $$strip; [ $$bias -ne 0 ] && exit $$bias; [ $$hot -ne 0 ] && exit $$hot; exit $$status

clean:
	rm -rf build
