# Worst setup and hold path at each corner, with the derate of the SDC
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -digits 4 >> $slack_report
  }
}
