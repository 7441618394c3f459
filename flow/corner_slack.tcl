# Worst setup and hold slack at each corner, after extraction (POST_FINAL_REPORT_TCL)
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $rpt "# worst slack in ns at each corner, routed and extracted"
foreach corner $::env(CORNERS) {
  puts $rpt [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $rpt [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $rpt
