# Worst slack of each corner on the extracted design, and an SDF of each corner for the
# gate-level sweep of the PD release (posvid/logic_bench.py)
set slack_report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
puts $slack_report "# worst slack in ns of each corner, from flow/report.tcl"
foreach corner $::env(CORNERS) {
  puts $slack_report "$corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $slack_report "$corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
  write_sdf -scene $corner -divider . -no_timestamp \
    [file join $::env(RESULTS_DIR) 6_final_$corner.sdf]
}
close $slack_report

# worst paths of each corner
set paths [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} >> $paths
}
