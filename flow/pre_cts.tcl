# The clock reaches the phase outputs through the NOR gates, so the tree
# builder would take the phase nets and delay chains for clock nets and rebuffer
# them (it also crashed balancing them). The gates' clock arcs are cut for the
# tree alone, and the gates are released so that it may move their clock pins
# onto its buffers. post_cts.tcl restores both before timing repair.
source [file join [file dirname [info script]] dont_touch.tcl]
set phase_gates [phase_cells {*u_nor1 *u_nor2} 4]
unset_dont_touch $phase_gates
set_disable_timing -from A -to Y $phase_gates
