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

# OUTPUT ARRIVAL
# Latest and earliest arrival at every output at each corner, from the clock edge at clk through the clock tree
# and the launching flop. A port with no timed path stops the step.
set report [open $::env(REPORTS_DIR)/6_output_arrival.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach port [all_outputs] {
    foreach min_max {max min} {
      set path [lindex [find_timing_paths -to $port -path_delay $min_max -scenes $scene] 0]
      if {$path == ""} {
        error "no $min_max path to [get_full_name $port] at the $corner corner"
      }
      puts $report "corner $corner $min_max arrival [get_full_name $port] [sta::format_time [$path data_arrival_time] 4]"
    }
  }
}
close $report
