source [file join [file dirname [info script]] padding.tcl]

# the ctrl_ nets float while the controller is off, so repair must place no buffer ahead of the isolation cells
set_dont_touch [get_nets ctrl_*]
