# Worst slack at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report w]
puts $stream "check_setup"
close $stream

# List what check_setup finds, which the bench refuses
check_setup -verbose >> $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
