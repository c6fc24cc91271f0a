# ------------------------------------------------------------------------------
# slack_report.tcl: worst setup and hold slack at each corner
# ------------------------------------------------------------------------------

# Runs at the end of the final report, with the routed parasitics read
set path [file join $::env(REPORTS_DIR) refbuf_slack.rpt]
set channel [open $path w]
puts $channel "# corner check worst_slack_ns"
foreach corner $::env(CORNERS) {
    puts $channel [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $channel [format "%s hold %.4f"  $corner [sta::worst_slack -corner $corner -min]]
}
close $channel
