# Worst slack at each corner after extraction, read by spirec/flow.py
set report [open $::env(SPIREC_SLACK_REPORT) w]
foreach corner $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    puts $report "$corner $check [format %.4f [sta::worst_slack $flag -corner $corner]]"
  }
}
close $report

# Worst paths, for the reader
set paths $::env(SPIREC_SLACK_REPORT).paths
close [open $paths w]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded >> $paths
}
