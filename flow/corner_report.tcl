# ----------------------------------------------------------------------------
# corner_report.tcl  Slack per corner, code skew and the derate in force
# ----------------------------------------------------------------------------
# Run by the flow after its final report, on the routed block with both
# corners loaded. Writes 6_corners.rpt beside 6_finish.rpt, times in ps.

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

proc ps { seconds } {
  return [sta::format_time $seconds 2]
}

source [file join [file dirname [info script]] derate.tcl]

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
# Latest late arrival less earliest early arrival over every bit of the five
# node codes. The port count and the two ports are printed, so the bench can
# tell a narrower code bus from a measured one.
foreach corner [sta::scenes] {
  set latest   ""
  set earliest ""
  set ports [get_ports {coarse[*]}]
  foreach port $ports {
    set late  [[[worst_end -path_delay max -corner $corner -to $port] path] arrival]
    set early [[[worst_end -path_delay min -corner $corner -to $port] path] arrival]
    if { $latest == "" || $late > $latest } {
      set latest $late
      set late_port [get_full_name $port]
    }
    if { $earliest == "" || $early < $earliest } {
      set earliest $early
      set early_port [get_full_name $port]
    }
  }
  if { $latest == "" } {
    error "no coarse code output to measure the skew on"
  }
  puts $report [format "skew coarse %s %s ports %d late %s early %s" $corner \
    [ps [expr {$latest - $earliest}]] [llength $ports] $late_port $early_port]
}

# ----------------------------------------------------------------------------
# Derate in force
# ----------------------------------------------------------------------------
write_derate $report

close $report
