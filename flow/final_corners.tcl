# worst slack of every path group at each corner, on the extracted parasitics
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $filename a]
    puts $report "Corner: $corner $delay"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $filename
  }
}

# the bound from the DCLK pin to each LO output, with the tree expanded
set filename $::env(REPORTS_DIR)/6_finish_lo.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  set report [open $filename a]
  puts $report "Corner: $corner"
  close $report
  report_checks -path_delay max -scenes $corner -group_path_count 4 -endpoint_path_count 1 \
    -to [get_ports {lo_i lo_ib lo_q lo_qb}] -format full_clock_expanded -fields {cap slew} \
    -digits 4 >> $filename
}
