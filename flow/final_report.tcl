# Read back by benches/flow.sh
# The constraints as the final session holds them, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_session.sdc

# worst slack at each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup_ns [format %.3f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold_ns [format %.3f [worst_slack -corner $corner -min]]"
}
close $report
