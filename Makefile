CELLS := funcal_sample funcal_dac funcal_comp funcal_bias funcal_switch
CONFIG := signoff/funcal.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
FLOW_CORES ?= 4

CORNER ?= tt
TEMP ?=
VIN ?= 0.4
MODE ?= force
CODE ?= 13
corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
at_temp = $(if $(TEMP),--at temp=$(TEMP))
mode_number = $(if $(filter normal,$(MODE)),0,$(if $(filter force,$(MODE)),1,$(if $(filter readback,$(MODE)),2,3)))
number = $(shell $(PYTHON) -c 'import sys; float(sys.argv[1])' '$(1)' 2>/dev/null && echo yes)

# design commands stop on a bad argument before anything is built
ifneq ($(filter conv cal tm,$(MAKECMDGOALS)),)
ifeq ($(filter tt ss ff,$(CORNER)),)
$(error unknown CORNER '$(CORNER)': use tt, ss or ff)
endif
ifneq ($(TEMP),)
ifneq ($(call number,$(TEMP)),yes)
$(error TEMP '$(TEMP)' is not a number)
endif
endif
endif
ifneq ($(filter conv,$(MAKECMDGOALS)),)
ifneq ($(call number,$(VIN)),yes)
$(error VIN '$(VIN)' is not a number)
endif
endif
ifneq ($(filter tm,$(MAKECMDGOALS)),)
ifeq ($(filter normal force readback compare,$(MODE)),)
$(error unknown MODE '$(MODE)': use normal, force, readback or compare)
endif
ifeq ($(filter 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,$(CODE)),)
$(error CODE '$(CODE)' is not a calibration code from 0 to 15)
endif
endif

NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/funcal_ctrl.sv rtl/funcal_aon.sv
COSIM_RTL := $(RTL) rtl/funcal_digital.sv rtl/funcal_digital_cosim.sv
SPLIT_RTL := $(RTL) rtl/funcal_split_cosim.sv

.PHONY: build netlists cosim synth conv cal tm crossings cal-mismatch model linearity sndr power-gates signoff test clean layout

build: netlists cosim synth sta layout flow

# the drawn dac core; magic reads its script from the command line, so stdin is closed to end it on an error
layout: build/layout/funcal_dac.gds doc/plots/funcal_dac_layout.png

build/layout/funcal_dac.gds: layout/funcal_dac.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/funcal_dac.tcl </dev/null >build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

doc/plots/funcal_dac_layout.png: build/layout/funcal_dac.gds layout/plot.py
	$${PYTHON_EXE:?needs the Python that has the klayout module} layout/plot.py $< $@

# pictures of the leaf cells for the datasheet; they need rsvg-convert (librsvg2-bin) and magick (imagemagick)
.PHONY: schematic-plots

schematic-plots: $(CELLS:%=doc/plots/%_schematic.png)

doc/plots/%_schematic.png: xschem/%.sch doc/schematic_plot.py
	mkdir -p $(HOME)/.xschem
	$(PYTHON) doc/schematic_plot.py $< $@

# setup, hold, recovery and removal of the gates at tt, with no clock tree, before any transient
.PHONY: sta

sta: build/synth/funcal_digital_timing.txt

# the two netlists joined at the top as rtl/funcal_digital.sv joins them, so the crossings are timed too
build/synth/funcal_digital_gates.v: build/synth/funcal_ctrl_gates.spice build/synth/funcal_aon_gates.spice rtl/funcal_digital.sv flow/join.py
	$(PYTHON) flow/join.py --rtl rtl/funcal_digital.sv --top funcal_digital --netlist build/synth/funcal_ctrl_gates.v \
	  --netlist build/synth/funcal_aon_gates.v --out $@

build/synth/funcal_digital_timing.txt: build/synth/funcal_digital_gates.v flow/sta.tcl flow/worst_slack.tcl flow/funcal_digital.sdc
	sta -no_init -no_splash -exit flow/sta.tcl

# the kit's stock flow runs from a folder under build/, so nothing lands in the kit's tree.
# every change starts it afresh, because the flow's own rules do not watch its settings
.PHONY: flow flow-power

FLOW_RESULTS := build/flow/results/sky130hd/funcal_ctrl/base
AON_RESULTS := build/flow_aon/results/sky130hd/funcal_aon/base

flow: $(FLOW_RESULTS)/6_final.odb $(AON_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/funcal_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/padding.tcl
	rm -rf build/flow/logs build/flow/objects build/flow/reports build/flow/results
	mkdir -p build/flow
	cd build/flow && MAKEFLAGS= $(MAKE) -f $${FLOW_HOME:?needs the stock flow}/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/build/flow NUM_CORES=$(FLOW_CORES) finish >flow.log 2>&1 || { tail -30 flow.log; exit 1; }
	test -s $@

# the always-on logic in a short run of its own, since it sits on the other supply
$(AON_RESULTS)/6_final.odb: rtl/funcal_aon.sv flow/config_aon.mk flow/constraint_aon.sdc flow/post_cts.tcl flow/padding.tcl flow/aon_nets.tcl flow/pre_route_aon.tcl
	rm -rf build/flow_aon
	mkdir -p build/flow_aon
	cd build/flow_aon && MAKEFLAGS= $(MAKE) -f $${FLOW_HOME:?needs the stock flow}/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config_aon.mk \
	  WORK_HOME=$(CURDIR)/build/flow_aon NUM_CORES=$(FLOW_CORES) finish >flow.log 2>&1 || { tail -30 flow.log; exit 1; }
	test -s $@

# the clock tree's and the buffers' share of the routed controller's power, for the datasheet
flow-power: flow
	openroad -no_splash -threads 1 -exit flow/power.tcl

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $<
	test -s $@

# the logic whole, and split at the isolation for the benches that run the isolation cells as transistors
cosim: build/cosim/funcal_digital build/cosim/funcal_split

build/cosim/funcal_digital: $(COSIM_RTL)
	mkdir -p build/cosim
	iverilog -g2012 -P funcal_digital_cosim.REPEATS=1 -s funcal_digital_cosim -o $@ $(COSIM_RTL)

build/cosim/funcal_split: $(SPLIT_RTL)
	mkdir -p build/cosim
	iverilog -g2012 -P funcal_split_cosim.REPEATS=1 -s funcal_split_cosim -o $@ $(SPLIT_RTL)

# the controller and the always-on logic are synthesised apart, since they sit on different supplies
synth: build/synth/funcal_ctrl_gates.spice build/synth/funcal_aon_gates.spice

build/synth/%_gates.spice: rtl/%.sv flow/synth.tcl flow/gates_to_spice.py
	mkdir -p build/synth
	FUNCAL_TOP=$* TMPDIR=/tmp yosys -q -l build/synth/$*_yosys.log -c flow/synth.tcl
	$(PYTHON) flow/gates_to_spice.py --verilog build/synth/$*_gates.v --spice $@

conv: build
	signoff sim $(CONFIG) conv1 --corner $(corner_name) $(at_temp) --at vin=$(VIN)

cal: build
	signoff sim $(CONFIG) cal --corner $(corner_name) $(at_temp)

tm: build
	signoff sim $(CONFIG) tm --corner $(corner_name) $(at_temp) --at tmode=$(mode_number) --at tcode=$(CODE)

# records kept in doc/, failures too
crossings: build
	$(PYTHON) benches/sweep.py crossings

cal-mismatch: build
	$(PYTHON) benches/sweep.py cal-mismatch

# the model's records; each is written from whatever the runs gave, failures too, and make then fails with the run
MODEL_CORNERS := tt,ss_cold,ff_hot

model: build
	$(PYTHON) model/funcal.py
	rm -rf build/model
	signoff sim $(CONFIG) dc --corner $(MODEL_CORNERS) -j 3 --out build/model; status=$$?; \
	  $(PYTHON) benches/record.py model build/model --command "make model" && exit $$status

linearity: build
	rm -rf build/linearity
	signoff sim $(CONFIG) linearity --corner $(MODEL_CORNERS) --samples 10 -j 4 --out build/linearity; status=$$?; \
	  $(PYTHON) benches/record.py linearity build/linearity --command "make linearity" && exit $$status

sndr: build
	rm -rf build/sndr
	signoff sim $(CONFIG) sndr --corner $(MODEL_CORNERS) -j 3 --out build/sndr; status=$$?; \
	  $(PYTHON) benches/record.py sndr build/sndr --command "make sndr" && exit $$status

# the power bench's two runs against the whole macro with its controller as gates, which takes about 40 minutes
power-gates: build
	rm -rf build/power
	signoff sim $(CONFIG) power power_gates --corner tt -j 2 --out build/power; status=$$?; \
	  $(PYTHON) benches/record.py power build/power --command "make power-gates" && exit $$status

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/funcal_dac.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
