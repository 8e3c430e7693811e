# ---------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack at each corner
# ---------------------------------------------------------------------------

# Times are in the Liberty's ps. The report takes the stage's name, so the
# estimate after global routing and the routed figure sit side by side.
proc write_corner_slack { stage } {
  set report_file $::env(REPORTS_DIR)/${stage}_corner_slack.rpt
  set channel [open $report_file w]

  foreach corner_name $::env(CORNERS) {
    foreach {check path_type} {setup max hold min} {
      set paths [find_timing_paths -corner $corner_name -path_delay $path_type \
                     -group_path_count 1 -sort_by_slack]
      if { [llength $paths] == 0 } {
        puts $channel "$check $corner_name none"
        continue
      }
      set slack [get_property [lindex $paths 0] slack]
      puts $channel [format "%s %s %.2f" $check $corner_name $slack]
    }
  }

  close $channel
  puts "Corner slack written to $report_file"
}
