XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3
READ_LOG := build/signoff/nouread.sim.array/spec/array/tt/post.log

.PHONY: all netlists cases layout png read unit test clean

all: netlists cases layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# COLUMN CORE LAYOUT
# The drawing takes about a second, so it is redone on every call.
layout: netlists build/colcore/nr_colcore.spice
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/nr_colcore.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep '^nr_colcore:' build/layout/magic.log
	@test -s build/layout/nr_colcore.gds

build/colcore/nr_colcore.spice: build/xschem/nr_dac.spice build/xschem/nr_colsel.spice build/xschem/nr_sense.spice spice/nr_colcore.sp
	@mkdir -p build/colcore
	cat $^ > $@

png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/nr_colcore.gds $(LYP) doc/nr_colcore.png

# ARRAY CELLS
cases: build/cases/array_cells.sp

build/cases/array_cells.sp: tests/cases/checkerboard.txt tools/cells.py
	$(PYTHON) tools/cells.py $< $@

# READ ON TRANSISTORS
read: all
	signoff sim signoff/nouread.toml array --corner tt
	@grep -A16 '^pattern words' $(READ_LOG)

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -v

# The CPU time of each bench run is printed after the verdict, from the runs' logs.
test: all unit
	@echo "== signoff/pending"
	@cat signoff/pending
	@signoff run signoff/colcore.toml; core=$$?; \
	  signoff run signoff/nouread.toml; status=$$?; \
	  echo "== CPU time of each run"; \
	  grep -H '^cpu_s = ' build/signoff/nouread/spec/*/*/run.log | sed 's|build/signoff/nouread/spec/||; s|/run.log:| |'; \
	  grep -h '^cpu_s = ' build/signoff/nouread/spec/*/*/run.log | awk '{ total += $$3 } END { printf "total: %.1f CPU minutes in the benches of nouread\n", total / 60 }'; \
	  [ $$core -ne 0 ] && exit $$core; exit $$status

clean:
	rm -rf build
