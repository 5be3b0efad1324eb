source [file join [file dirname [info script]] aon_nets.tcl]

# the committed sdc is read again before the repair that follows global routing, since the stage's copy
# loses settings when it is written out
set ::clock_tree_built 1
source $::env(FUNCAL_SDC)
