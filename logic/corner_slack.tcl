# each corner's worst setup and hold slack on its own, in the final session with the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.6f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "hold %s %.6f" $corner [worst_slack -corner $corner -min]]
}
close $report
