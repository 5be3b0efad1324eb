source [file join [file dirname [info script]] aon_nets.tcl]

# the stage's sdc lost the disabled gating check when it was written out, so the committed one is read again
# before the repair that follows global routing
set ::clock_tree_built 1
source $::env(FUNCAL_SDC)
