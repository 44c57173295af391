# Worst slack of each corner in the final state, into 6_devra_corners.rpt.
set devra_rpt $::env(REPORTS_DIR)/6_devra_corners.rpt
set devra_f [open $devra_rpt w]
close $devra_f
foreach devra_corner $::env(CORNERS) {
  foreach devra_delay {max min} {
    set devra_f [open $devra_rpt a]
    puts $devra_f "corner $devra_corner path_delay $devra_delay"
    close $devra_f
    report_checks -path_delay $devra_delay -scenes $devra_corner -format slack_only >> $devra_rpt
  }
}
