# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $report w]

# Print in ns. The scene query answers in seconds.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $handle "corner $corner"
  puts $handle [format "worst slack max %.4f" [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $handle [format "worst slack min %.4f" [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $handle
