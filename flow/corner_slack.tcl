# ---------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack at each corner
# ---------------------------------------------------------------------------

# Runs inside the final report step, after the SPEF is read, so the figures
# are those of the routed and extracted layout. Times are in the Liberty's ps.

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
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
