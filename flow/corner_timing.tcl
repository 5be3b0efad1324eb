# one corner of the routed pair, joined at the top: its liberty, each design's netlist and extracted wires,
# the committed sdc
foreach name {FLOW_LIBERTY FLOW_NETLISTS FLOW_TOP FLOW_SPEFS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
}
set here [file dirname [file normalize [info script]]]

read_liberty $::env(FLOW_LIBERTY)
foreach netlist $::env(FLOW_NETLISTS) {
  read_verilog $netlist
}
link_design $::env(FLOW_TOP)

set ::clock_tree_built 1
source [file join $here funcal_digital.sdc]
source [file join $here worst_slack.tcl]

# the wires between the two designs belong to the macro's own routing and carry none here
foreach {instance spef} $::env(FLOW_SPEFS) {
  read_spef -path $instance $spef
}

set worst [worst_slacks]
print_slacks $worst
foreach role {setup hold} {
  if {![dict exists $worst $role]} {
    puts "error: no $role check in the routed netlists"
    exit 1
  }
}
report_worst $worst
