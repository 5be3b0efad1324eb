source /opt/signoff/sdc.tcl

current_design funcal_ctrl

create_clock -name clk -period [expr {1000.0 / 2.8}] [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# pins as the benches and the always-on logic drive and load them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# 5 percent on every cell and net delay, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparator decides within 100 ns of the falling edge and holds until the next one
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# the test code pins go through their own synchroniser
set_false_path -from [get_ports {tcode[*]}]

# the always-on logic launches each of its signals within 10 ns of the edge opposite the one that takes it here
set_input_delay {*}$outside -clock_fall -max 10 [get_ports {reset_in_n cal_request tm[*] stored_cc[*] stored_trim[*]}]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports {reset_in_n cal_request tm[*] stored_cc[*] stored_trim[*]}]
set_input_delay {*}$outside -max 10 [get_ports {reset_late_n sleep_request}]
set_input_delay {*}$outside -min 0 [get_ports {reset_late_n sleep_request}]

# and takes the controller's signals 10 ns before its own edge. The code latches close at the rising edge
# about 1 ns after the clock pin, so the codes must hold that long
set_output_delay -clock clk -clock_fall -max 10 [get_ports {store busy}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {store busy}]
set_output_delay -clock clk -max 10 [get_ports {parked cc[*] trim[*] calok}]
set_output_delay -clock clk -min 0 [get_ports parked]
set_output_delay -clock clk -min -1 [get_ports {cc[*] trim[*] calok}]
