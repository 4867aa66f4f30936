# worst slack at each corner, on the extracted parasitics of the final report
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
  puts $stream [format "%s setup_slack_ns %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $stream [format "%s hold_slack_ns %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $stream

# worst paths at each corner
set paths [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
file delete -force $paths
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded >> $paths
}
