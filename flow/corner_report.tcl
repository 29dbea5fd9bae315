# ----------------------------------------------------------------------------
# corner_report.tcl  Slack per corner, code skew and the derate in force
# ----------------------------------------------------------------------------
# Run by the flow after its final report, on the routed block with both
# corners loaded. Writes 6_corners.rpt beside 6_finish.rpt, times in ps.

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

proc ps { seconds } {
  return [sta::format_time $seconds 2]
}

proc worst_end { args } {
  set ends [find_timing_paths {*}$args -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no timing path for: $args"
  }
  return [lindex $ends 0]
}

# ----------------------------------------------------------------------------
# Worst slack per corner
# ----------------------------------------------------------------------------
foreach corner [sta::scenes] {
  foreach {delay label} {max setup min hold} {
    set end [worst_end -path_delay $delay -corner $corner]
    puts $report "corner $corner $label slack [ps [$end slack]]"
  }
}

# ----------------------------------------------------------------------------
# Coarse code skew per corner
# ----------------------------------------------------------------------------
# latest late arrival less earliest early arrival over the eight coarse bits
foreach corner [sta::scenes] {
  set latest  ""
  set earliest ""
  foreach port [get_ports {coarse[*]}] {
    set late  [[[worst_end -path_delay max -corner $corner -to $port] path] arrival]
    set early [[[worst_end -path_delay min -corner $corner -to $port] path] arrival]
    if { $latest == "" || $late > $latest } { set latest $late }
    if { $earliest == "" || $early < $earliest } { set earliest $early }
  }
  puts $report "skew coarse $corner [ps [expr {$latest - $earliest}]]"
}

# ----------------------------------------------------------------------------
# Derate in force
# ----------------------------------------------------------------------------
# The arrival at the worst register-to-register endpoint with the derate,
# over the same path's arrival with every derate removed. The launch clock
# starts at the port at time 0, so the ratio is the derate itself.
set registers [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
set measured {}
foreach {delay label corner} {max late slow min early fast} {
  set end [worst_end -path_delay $delay -corner $corner {*}$registers]
  set path [$end path]
  set from [get_full_name [[$path start_path] pin]]
  set to   [get_full_name [$end pin]]
  lappend measured $delay $label $corner $from $to [$path arrival]
}

unset_timing_derate

foreach {delay label corner from to derated} $measured {
  set end [worst_end -path_delay $delay -corner $corner -from [get_pins $from] -to [get_pins $to]]
  set plain [[$end path] arrival]
  if { $plain <= 0 } {
    error "no arrival to measure the $label derate on"
  }
  puts $report [format "derate %s %.4f from %s to %s" $label [expr {$derated / $plain}] $from $to]
}

close $report
