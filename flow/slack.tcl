# WORST SLACK AT EACH CORNER
# One line a check, 'slack CORNER max|min NS', for setup and hold.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    puts $report [format "slack %s %s %.3f" $corner $check [sta::time_sta_ui [sta::worst_slack_scene $corner $check]]]
  }
}
close $report
