# Worst path of every group at each corner on its own, with the final parasitics, because
# report_worst_slack takes the worst over both corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 2 >> $report
  }
}

set stream [open $report a]
puts $stream "end of corner report"
close $stream
