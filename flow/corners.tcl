# the finish report gives the worst slack over both corners only
set corners_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    puts $corners_file [format "worst slack %s %s %.4f" $corner $min_max [worst_slack -corner $corner -$min_max]]
  }
}
close $corners_file
