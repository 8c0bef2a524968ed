# Worst paths of the routed design at each Liberty corner, for the flow bench
# The flow's own metrics give the worst slack over both corners only, so we write each
# corner's setup and hold paths into one report with markers around them.
set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $corner_report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set stream [open $corner_report a]
    puts $stream "## corner $corner $side"
    close $stream
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
  }
}

set stream [open $corner_report a]
puts $stream "## end"
close $stream
