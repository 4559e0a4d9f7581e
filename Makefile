XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3
READ_LOG := build/signoff/nouread.sim.array/spec/array/tt/post.log

.PHONY: all netlists cases read unit test clean

all: netlists cases

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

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
	@signoff run signoff/nouread.toml; status=$$?; \
	  echo "== CPU time of each run"; \
	  grep -H '^cpu_s = ' build/signoff/nouread/spec/*/*/run.log | sed 's|build/signoff/nouread/spec/||; s|/run.log:| |'; \
	  exit $$status

clean:
	rm -rf build
