source /opt/signoff/sdc.tcl

current_design funcal_digital

create_clock -name clk -period [expr {1000.0 / 2.8}] [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# pins as the benches drive and load them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n pd cal tm[*] tcode[*] cmp}]
set_load 0.005 [all_outputs]

# 5 percent on every cell and net delay, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparator decides within 100 ns of the falling edge and holds until the next one
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# asynchronous pins, each taken through its own synchroniser. cal also clocks the edge capture flop of the
# always-on logic, which no clock reaches, so its output is only timed from the synchroniser on
set_false_path -from [get_ports {rst_n pd cal tm[*] tcode[*]}]
