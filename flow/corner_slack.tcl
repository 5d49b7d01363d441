# Worst slack at each corner on its own, after the final extraction
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report "corner $corner $check worst slack [sta::format_time $slack 4]"
  }
}
close $report
