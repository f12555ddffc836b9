# worst setup and hold slack at each corner, on the routed block's extraction
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

# clocked registers
# A clock whose port is not found is still created, with no source, and every slack is then
# reported as 1e39. The report gets a line the bench rejects and the step fails.
set unclocked {}
foreach clock [all_clocks] {
  if {[llength [get_property $clock sources]] == 0} {
    lappend unclocked "clock [get_name $clock]"
  }
}
if {[llength [all_clocks]] == 0} {
  lappend unclocked "no clock"
}
foreach pin [all_registers -clock_pins] {
  if {[llength [get_property $pin clocks]] == 0} {
    lappend unclocked [get_full_name $pin]
  }
}
if {[llength $unclocked] > 0} {
  puts $report "unconstrained [join $unclocked { }]"
  close $report
  error "corner slack: no clock reaches [join $unclocked {, }]"
}

# slack by corner
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -scene $corner -max]
  set hold [sta::worst_slack -scene $corner -min]
  puts $report [format "%s setup %.6g" $corner $setup]
  puts $report [format "%s hold %.6g" $corner $hold]
}
close $report
