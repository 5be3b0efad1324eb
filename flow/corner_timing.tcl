# one corner of the routed controller: its liberty, its extraction rules, the committed sdc
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_RC_RULES FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source [file join [file dirname [file normalize [info script]]] constraint.sdc]

# the sdc's loads come after the first reading, and are only timed right once the spef is read again
read_spef $::env(FLOW_SPEF)

set worst [dict create]
foreach delay {max min} {
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 10000 -endpoint_path_count 1] {
    set role [$path_end check_role]
    set slack [$path_end slack]
    if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
      dict set worst $role $slack
    }
  }
}

foreach role [lsort [dict keys $worst]] {
  puts [format "%s_slack_ns = %.4f" [string map {" " _} $role] [expr {[dict get $worst $role] * 1e9}]]
}
foreach role {setup hold} {
  if {![dict exists $worst $role]} {
    puts "error: no $role check in the routed netlist"
    exit 1
  }
}
