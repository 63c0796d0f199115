# WORST SLACK AT EACH CORNER
# One line a check, 'slack CORNER max|min NS', for setup and hold.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    puts $report [format "slack %s %s %.3f" $corner $check [sta::time_sta_ui [sta::worst_slack_scene $corner $check]]]
  }
}
close $report

# CONSTRAINTS READ BACK
# The clock and derate of the final timing are written as the timer holds them,
# because a stock step once redefined the clock and dropped its waveform.
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_constraints.sdc
