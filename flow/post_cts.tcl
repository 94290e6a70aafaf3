# Read the SDC again with the tree in place, so the port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(BAND_CONTROL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
