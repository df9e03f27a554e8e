# Worst paths at each corner

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

# Write setup and hold at every corner, one path per group
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set heading "finish $corner report_checks -path_delay $delay"
    set channel [open $corner_report a]
    puts $channel "\n=========================================================================="
    puts $channel $heading
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -fields {slew cap input net fanout} -format full_clock_expanded -digits 4 >> $corner_report
  }
}
