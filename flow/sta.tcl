set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set report $root/build/synth/funcal_digital_timing.txt
file delete -force $report

read_liberty $liberty
read_verilog $root/build/synth/funcal_ctrl_gates.v
read_verilog $root/build/synth/funcal_aon_gates.v
read_verilog $root/build/synth/funcal_digital_gates.v
link_design funcal_digital

source $root/flow/funcal_digital.sdc
source $root/flow/worst_slack.tcl

# no clock tree: the gated clocks are timed through their gate cells and buffers
set_propagated_clock [all_clocks]

set worst [worst_slacks]
print_slacks $worst

set failures 0
foreach role {setup hold recovery removal} {
  if {![dict exists $worst $role]} {
    puts "error: no $role check in the netlist"
    incr failures
  }
}
dict for {role parts} $worst {
  dict for {part entry} $parts {
    if {[lindex $entry 0] < 0} {
      incr failures
    }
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

# worst path of each kind and part, for the record
sta::redirect_file_begin $report.part
report_worst $worst
sta::redirect_file_end

if {$failures > 0} {
  file rename -force $report.part $report.failed
  puts "timing failed: $failures violations or missing checks, paths in [file tail $report].failed"
  exit 1
}
file rename -force $report.part $report
puts "timing met"
