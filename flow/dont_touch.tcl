# Phase generators: keep the kit cells placed by name
proc phase_cells { pattern count } {
  set cells [get_cells -hierarchical $pattern]
  if { [llength $cells] != $count } {
    error "expected $count phase generator cells for $pattern, found [llength $cells]"
  }
  return $cells
}

set_dont_touch [phase_cells {*u_nor1 *u_nor2 *u_dly1 *u_dly2} 16]
