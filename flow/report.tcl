# Routed slack at each library corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/7_slack.rpt w]

# Worst slack of each library corner
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_ns $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "hold_slack_ns $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}

close $report

# Recovery and removal at the asynchronous reset pins
set async_report $::env(REPORTS_DIR)/7_async.rpt
close [open $async_report w]
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -to [all_registers -async_pins] -format full >> $async_report
  report_checks -corner $corner -path_delay min -to [all_registers -async_pins] -format full >> $async_report
}
