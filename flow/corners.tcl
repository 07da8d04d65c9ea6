# Worst setup and hold paths of each corner, on the extracted parasitics
set report $::env(REPORTS_DIR)/6_corners.rpt
set fileId [open $report w]
puts $fileId "time unit [sta::unit_scale_abbrev_suffix time]"
close $fileId

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fileId [open $report a]
    puts $fileId "== $corner $check"
    close $fileId
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format end \
      -digits 4 -no_line_splits >> $report
  }
}
