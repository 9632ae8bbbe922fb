# Worst slack at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel

# Write the slack of each path group, corner by corner
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set channel [open $report a]
    puts $channel "\ncorner $corner $check"
    close $channel
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 4 >> $report
  }
}

# Keep each corner's worst paths beside the figures
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $report
}
