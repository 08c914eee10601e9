# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]

# Write one line for each check and corner, over every path group
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $path_delay -scenes $corner \
                        -group_path_count 1 -sort_by_slack] {
      set slack [$path_end slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst ne "" } {
      puts $channel "$check $corner [sta::format_time $worst 4]"
    }
  }
}

close $channel
