# After the clock tree: read the constraints again with the tree built, then repair setup and hold at both corners
set ::clock_tree_built 1
source $::env(SNOREL_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(SNOREL_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
