XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl kit stim synth test signoff clean

KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

all: netlist rtl kit stim synth

netlist: $(NETLISTS)

rtl: build/weiro_ctrl.vvp

kit: build/kit/sg13g2_stdcell.spice build/kit/sg13g2_stdcell_typ_1p20V_25C.lib

synth: build/synth/weiro_ctrl.spice

build/synth/weiro_ctrl.v: rtl/weiro_ctrl.sv synth/synth.ys build/kit/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log synth/synth.ys

build/synth/weiro_ctrl.spice: build/synth/weiro_ctrl.v build/kit/sg13g2_stdcell.spice scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< build/kit/sg13g2_stdcell.spice $@

stim: build/stim/pattern.spice build/stim/hazards.spice build/stim/rwa.spice build/stim/wake.spice build/stim/power.spice build/stim/standby.spice

build/stim/%.spice: scripts/weiro_pattern.py
	mkdir -p build/stim
	python3 scripts/weiro_pattern.py $* $@

build/weiro_ctrl.vvp: rtl/weiro_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/kit/sg13g2_stdcell.spice: $(KIT_STDCELL)
	mkdir -p build/kit
	cp $< $@

build/kit/%.lib: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/%.lib
	mkdir -p build/kit
	cp $< $@

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/weiro.toml

clean:
	rm -rf build
