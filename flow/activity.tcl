# Power of the routed logic from simulated activity at each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Annotate from the gate-level record of the lock case
read_vcd -scope $::env(SNOREL_ACTIVITY_SCOPE) $::env(SNOREL_ACTIVITY_VCD)

# Count the pins that the record reached
set annotation $::env(REPORTS_DIR)/6_activity_annotation.rpt
set file [open $annotation w]
puts $file "activity record [file normalize $::env(SNOREL_ACTIVITY_VCD)]"
close $file
report_activity_annotation >> $annotation

# Power at each corner, in the form of the flow's final report
set report $::env(REPORTS_DIR)/6_activity.rpt
set file [open $report w]
puts $file "activity report_power"
close $file
foreach corner $::env(CORNERS) {
  set file [open $report a]
  puts $file "Corner: $corner"
  close $file
  report_power -corner $corner >> $report
}
