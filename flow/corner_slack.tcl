# dr_ctrl: worst slack at each corner
#
# Run by flow/run_flow.sh through the flow's `make run` on the final database
# and its SPEF. Writes 6_corner_slack.rpt, one line for each corner and check,
# and the worst setup and hold path of each corner beside it.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# worst slack in ns, dr_ctrl final layout, written by flow/corner_slack.tcl"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -scene $corner -$side]]
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} > $::env(REPORTS_DIR)/6_corner_${corner}_paths.rpt
}
close $report
