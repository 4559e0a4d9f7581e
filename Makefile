XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists cases read test clean

all: netlists cases

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
