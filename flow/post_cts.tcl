# After the clock tree: time the built tree, read the SDC again, repair, legalise
set ::clock_tree_built 1
source $::env(CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
