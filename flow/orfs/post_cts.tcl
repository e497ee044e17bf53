# constraints again on the built tree, then the repair that cts.tcl skipped
set ::clock_tree_built 1
read_sdc $::env(DL_CAL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
