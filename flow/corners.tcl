# After the flow's final report, on the extracted parasitics: the worst setup and hold paths and
# the clock latency at each corner, each in its own report for flow/flow.tcl.
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_hold_$corner.rpt
  report_clock_latency -scenes $corner > $::env(REPORTS_DIR)/6_latency_$corner.rpt
}
