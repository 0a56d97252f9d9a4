# ==============================================================================
# corner_slack.tcl: worst slack of each corner, after the final report
# ==============================================================================
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s setup_ps %.3f" $corner [expr {[sta::worst_slack_scene $corner max] * 1e12}]]
  puts $report [format "%-6s hold_ps  %.3f" $corner [expr {[sta::worst_slack_scene $corner min] * 1e12}]]
}
close $report
