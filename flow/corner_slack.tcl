# worst path of each corner on the extracted parasitics, for the flow bench
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $report_file a]
    puts $report "== corner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $report_file
  }
}
