# worst slack of each path group at each corner, on the extracted parasitics
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "corner $corner $check"
    close $f
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $rpt
  }
}
