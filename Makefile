CELLS := funcal_sample funcal_dac funcal_comp funcal_bias
CONFIG := signoff/funcal.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CORNER ?= tt
TEMP ?=
VIN ?= 0.4
corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
at_temp = $(if $(TEMP),--at temp=$(TEMP))

NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/funcal_ctrl.sv rtl/funcal_ctrl_cosim.sv

.PHONY: build netlists cosim synth conv cal signoff test clean

build: netlists cosim synth

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $<
	test -s $@

cosim: build/cosim/funcal_ctrl

build/cosim/funcal_ctrl: $(RTL)
	mkdir -p build/cosim
	iverilog -g2012 -P funcal_ctrl_cosim.REPEATS=1 -s funcal_ctrl_cosim -o $@ $(RTL)

synth: build/synth/funcal_ctrl_gates.spice

build/synth/funcal_ctrl_gates.spice: rtl/funcal_ctrl.sv flow/synth.tcl flow/gates_to_spice.py
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	$(PYTHON) flow/gates_to_spice.py --verilog build/synth/funcal_ctrl_gates.v --spice $@

conv: build
	signoff sim $(CONFIG) conv1 --corner $(corner_name) $(at_temp) --at vin=$(VIN)

cal: build
	signoff sim $(CONFIG) cal --corner $(corner_name) $(at_temp)

signoff: build
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
