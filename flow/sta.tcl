set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set report $root/build/synth/funcal_ctrl_timing.txt
file delete -force $report

read_liberty $liberty
read_verilog $root/build/synth/funcal_ctrl_gates.v
link_design funcal_ctrl

# no clock tree: the gated clock is timed through its gate cell and buffer
create_clock -name clk -period [expr {1000.0 / 2.8}] [get_ports clk]
set_propagated_clock [all_clocks]

# pins as the benches drive and load them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n pd cal tm* tcode* cmp}]
set_load 0.005 [all_outputs]

# the comparator decides within 100 ns of the falling edge and holds until the next one
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# asynchronous pins, each taken through its own synchroniser
set_false_path -from [get_ports {rst_n pd cal tm* tcode*}]

# worst slack of each kind of check
set worst [dict create]
set paths [dict create]
foreach delay {max min} {
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 10000 -endpoint_path_count 1] {
    set role [$path_end check_role]
    set slack [$path_end slack]
    if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
      dict set worst $role $slack
      dict set paths $role $path_end
    }
  }
}

set failures 0
foreach role {setup hold recovery removal} {
  if {![dict exists $worst $role]} {
    puts "error: no $role check in the netlist"
    incr failures
  }
}
set checks [lsort [dict keys $worst]]
foreach role $checks {
  set slack_ns [expr {[dict get $worst $role] * 1e9}]
  puts [format "%s_slack_ns = %.3f" [string map {" " _} $role] $slack_ns]
  if {$slack_ns < 0} {
    incr failures
  }
}

# the counts below are only filled in by this report
report_check_types -max_slew -max_capacitance -max_fanout -violators
set limits [list slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] \
              fanout [sta::max_fanout_violation_count]]
foreach {limit count} $limits {
  puts "max_${limit}_violations = $count"
  incr failures $count
}

# worst path of each kind, for the record
set channel [open $report.part w]
foreach role $checks {
  sta::redirect_file_begin $report.role
  sta::set_report_path_format full
  sta::report_path_end [dict get $paths $role]
  sta::redirect_file_end
  set part [open $report.role]
  puts $channel "$role\n[read $part]"
  close $part
}
close $channel
file delete $report.role

if {$failures > 0} {
  file delete $report.part
  puts "timing failed: $failures violations or missing checks"
  exit 1
}
file rename -force $report.part $report
puts "timing met"
