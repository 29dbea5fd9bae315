# ----------------------------------------------------------------------------
# derate.tcl  Timing derate in force, measured on register paths
# ----------------------------------------------------------------------------
# The arrival at the worst register-to-register endpoint with the derate,
# over the same path's arrival with every derate removed. The launch clock
# starts at the port at time 0, so the ratio is the derate itself. The
# derate is left removed, so this comes last in a session.

proc worst_end { args } {
  set ends [find_timing_paths {*}$args -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no timing path for: $args"
  }
  return [lindex $ends 0]
}

proc write_derate { report } {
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
}
