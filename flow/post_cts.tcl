# Phase gates fixed again, then timing repair after the tree
source [file join [file dirname [info script]] dont_touch.tcl]
set phase_gates [phase_cells {*u_nor1 *u_nor2} 4]
unset_disable_timing -from A -to Y $phase_gates
set_dont_touch $phase_gates
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
