# ============================================================================
# corner_slack.tcl   Worst setup and hold slack at each corner
# ============================================================================
# Runs after the final report, with the extracted parasitics loaded. The
# flow's own report gives only the worst over both corners.
set report  [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
puts $channel "# corner check slack_ns"
foreach corner $::env(CORNERS) {
    puts $channel [format "%-6s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts $channel [format "%-6s hold  %.4f" $corner [worst_slack -min -corner $corner]]
}
close $channel
