# Worst slack of every path group at each corner, setup and hold, after the final extraction.
# Sourced by the final report stage (POST_FINAL_REPORT_TCL).
set report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report w]
close $handle

foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set handle [open $report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 2 >> $report
  }
}
