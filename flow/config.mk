flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = funcal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/funcal_ctrl.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of process, supply and temperature, not at tt alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1

# the stock tree of clkbuf_16 and dummy loads drew 40 percent of the power at 2.8 MHz and default activity
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 \
  -sink_clustering_size 30 -dont_use_dummy_load

# the input budgets count from the built tree, so timing is repaired once the sdc is read again after cts
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export FUNCAL_SDC = $(SDC_FILE)

# tie cells get a site of space on each side at every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl
