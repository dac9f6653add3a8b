# SLACK AT EACH CORNER
set report_file $::env(REPORTS_DIR)/6_corners.rpt
close [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report_file a]
    puts $channel "== $check $corner"
    close $channel
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap} -digits 3 >> $report_file
  }
}
