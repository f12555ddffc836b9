# worst setup and hold slack at each corner, on the routed block's extraction
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -scene $corner -max]
  set hold [sta::worst_slack -scene $corner -min]
  puts $report [format "%s setup %.4f" $corner $setup]
  puts $report [format "%s hold %.4f" $corner $hold]
}
close $report
