# Worst setup and hold slack of the routed block at one corner
# env: FLOW_RESULTS (the flow's results folder), CORNER_LIB (one Liberty file)
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# An empty path group gives a slack of 1e30, which must not pass for a figure.
foreach {check side} {setup max hold min} {
  set paths [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1]
  if { [llength $paths] == 0 } {
    error "no $check path found"
  }
  set slack [get_property [lindex $paths 0] slack]
  if { abs($slack) > 1e6 } {
    error "$check slack $slack is no figure"
  }
  puts [format "%s_slack_ns = %.4f" $check $slack]
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
