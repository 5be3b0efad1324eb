flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = funcal_aon
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/funcal_aon.sv
export SDC_FILE = $(flow_dir)/constraint_aon.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of process, supply and temperature, not at tt alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 1500 um2 of cells; the die must still hold the pdn straps and the 102 pins
# the ctrl_ inputs float while the controller is off, so no buffer of the flow's may stand between them and the
# isolation cells
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1

# the few registers take their clocks straight from the gate cells, with no tree of dummy loads
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 \
  -dont_use_dummy_load

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export FUNCAL_SDC = $(SDC_FILE)

export PRE_DETAIL_PLACE_TCL = $(flow_dir)/aon_nets.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_dir)/aon_nets.tcl
export PRE_CTS_TCL = $(flow_dir)/aon_nets.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/pre_route_aon.tcl
