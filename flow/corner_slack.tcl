# Worst setup and hold slack at each corner, beside the finish report
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.2f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.2f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
