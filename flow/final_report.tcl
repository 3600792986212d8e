set filename $::env(REPORTS_DIR)/ishvane_final.rpt
set report [open $filename w]
close $report

# worst slack of each corner, over every path group
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $delay paths at corner $corner"
    }
    set path [lindex $paths 0]
    report_puts "slack $corner $delay [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}

# electrical rules
report_puts "max slew violation count [sta::max_slew_violation_count]"
report_puts "max fanout violation count [sta::max_fanout_violation_count]"
report_puts "max cap violation count [sta::max_capacitance_violation_count]"

# power at the sine run's toggle rates, transitions per 62.5 ns period
foreach {port activity} $::env(ISHVANE_ACTIVITY) {
  set_power_activity -input_ports [get_ports $port] -activity $activity -duty 0.5
}
foreach corner $::env(CORNERS) {
  report_puts "power $corner"
  report_power -scene $corner -digits 6 >> $filename
}
report_puts "end of report"
