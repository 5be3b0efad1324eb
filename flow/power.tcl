# the routed controller's power at tt and the sdc's clock, split by the flow's cell names
set root [file normalize [file join [file dirname [info script]] ..]]
set base $root/build/flow/results/sky130hd/funcal_ctrl/base

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $base/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
file mkdir $root/build/flow/power
write_spef $root/build/flow/power/funcal_ctrl_tt.spef
set ::clock_tree_built 1
source $root/flow/constraint.sdc
read_spef $root/build/flow/power/funcal_ctrl_tt.spef
report_power -digits 4

# default activity, so the shares count and the totals do not
foreach {label pattern} {clock_tree {clkbuf_* delaybuf_* clkload*} clock_gates {gate_cell compare_cell compare_inverter*} hold {hold*} port_buffers {input* output*} repair_buffers {place* rebuffer* split* wire* max_cap* max_length*}} {
  set cells [get_cells -quiet $pattern]
  set total 0.0
  foreach cell $cells {
    set total [expr {$total + [lindex [sta::instance_power $cell [sta::cmd_scene]] 3]}]
  }
  puts [format "%s: %d cells, %.4g W" $label [llength $cells] $total]
}
