# worst setup and hold slack at each Liberty corner, on the final parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slacks.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [format %.4f [worst_slack -max -corner $corner]]"
  puts $report "hold $corner [format %.4f [worst_slack -min -corner $corner]]"
}
close $report
