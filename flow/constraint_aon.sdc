source /opt/signoff/sdc.tcl

current_design funcal_aon

create_clock -name clk -period [expr {1000.0 / 2.8}] [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# pins as the benches and the controller drive and load them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# 5 percent on every cell and net delay, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous pins, each taken through its own synchroniser. cal also clocks the edge capture flop, which
# no clock reaches, so its output is only timed from the synchroniser on
set_false_path -from [get_ports {rst_n pd cal tm[*]}]

# the controller launches each of its signals within 10 ns of the edge opposite the one that takes it here,
# but for the codes, which the latches take at the end of the low phase after a store
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10 [get_ports {ctrl_store ctrl_busy ctrl_cc[*] ctrl_trim[*] ctrl_calok}]
set_input_delay {*}$outside -min 0 [get_ports {ctrl_store ctrl_busy ctrl_cc[*] ctrl_trim[*] ctrl_calok}]
set_input_delay {*}$outside -clock_fall -max 10 [get_ports ctrl_parked]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports ctrl_parked]

# and takes the signals below 10 ns before its own edge
set_output_delay -clock clk -max 10 [get_ports {ctrl_reset_n cal_request tm_sync[*] stored_cc[*] stored_trim[*]}]
set_output_delay -clock clk -min 0 [get_ports {ctrl_reset_n cal_request tm_sync[*] stored_cc[*] stored_trim[*]}]
set_output_delay -clock clk -clock_fall -max 10 [get_ports {ctrl_reset_late_n sleep_request}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {ctrl_reset_late_n sleep_request}]

