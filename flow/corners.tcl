# Worst setup and hold paths of each corner on its own, from the final parasitics.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "\n=========================================================================="
    puts $stream "$corner $check report_checks -path_delay $delay"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -digits 4 >> $corner_report
  }
}
