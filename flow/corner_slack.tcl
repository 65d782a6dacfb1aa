# ----------------------------------------------------------------------------
# corner_slack.tcl  worst setup and hold slack of each corner
# ----------------------------------------------------------------------------

# The stock report and metrics merge both corners into one worst slack, so
# the final STA is asked again one corner at a time.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $corner_report w]
close $stream

foreach corner $::env(CORNERS) {
  set stream [open $corner_report a]
  puts $stream "\nCorner: $corner"
  close $stream
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format end \
      -group_path_count 1 -digits 4 -no_line_splits >> $corner_report
  }
}
