# one routed design's wires at one corner's extraction rules
foreach name {FLOW_ODB FLOW_RC_RULES FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
