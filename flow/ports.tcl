# Port buffers
# The resizer leaves a port unbuffered when a dont_touch cell drives it, which
# would leave each NOR gate driving its 0.1 pF phase line alone. The gates are
# released for the buffering only; the delay chains stay on the gate side.
source [file join [file dirname [info script]] dont_touch.tcl]
set phase_gates [phase_cells {*u_nor1 *u_nor2} 4]
unset_dont_touch $phase_gates
buffer_ports -outputs -buffer_cell sky130_fd_sc_hd__buf_4
buffer_ports -inputs -buffer_cell sky130_fd_sc_hd__buf_2
set_dont_touch $phase_gates
