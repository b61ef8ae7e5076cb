# worst slack of each corner, appended to the final report
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "\n=========================================================================="
  puts $report "finish worst slack of corner $corner"
  puts $report "--------------------------------------------------------------------------"
  foreach min_max {max min} {
    puts $report "worst slack $min_max [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]"
  }
}
close $report
