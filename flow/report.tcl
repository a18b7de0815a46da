# After the flow's final report: the worst setup and hold slack at each corner, and the modulus word's arrival
# after the falling edge of CLKDIV at each corner, on the routed layout's parasitics, into 6_corners.rpt
proc snorel_worst { corner delay args } {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 {*}$args] {
    set slack [get_property $path slack]
    if { $worst eq "" || $slack < $worst } { set worst $slack }
  }
  if { $worst eq "" } { error "no $delay path at corner $corner" }
  return $worst
}

# The falling edge of CLKDIV in the constraints that this step loaded
proc snorel_clkdiv_fall { sdc } {
  set file [open $sdc r]
  set text [read $file]
  close $file
  if { ![regexp {create_clock -name CLKDIV -period \S+ -waveform \{\S+ (\S+)\}} $text -> fall] } {
    error "no CLKDIV waveform in $sdc"
  }
  return $fall
}

proc snorel_arrival { corner delay fall } {
  set arrivals {}
  foreach path [find_timing_paths -path_delay $delay -corner $corner -fall_from [get_clocks CLKDIV] -to [get_ports {P[*]}] -endpoint_path_count 1 -group_path_count 4] {
    lappend arrivals [expr { [get_property [lindex [get_property $path points] end] arrival] - $fall }]
  }
  if { [llength $arrivals] != 4 } { error "P has [llength $arrivals] timed bits at corner $corner" }
  return [lindex [lsort -real $arrivals] [expr { $delay eq "max" ? 3 : 0 }]]
}

set fall [snorel_clkdiv_fall $::env(RESULTS_DIR)/6_1_fill.sdc]
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f p_earliest_ns %.4f p_latest_ns %.4f" \
    $corner [snorel_worst $corner max] [snorel_worst $corner min] \
    [snorel_arrival $corner min $fall] [snorel_arrival $corner max $fall]]
}
close $report
