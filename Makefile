XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/weiro.toml

clean:
	rm -rf build
