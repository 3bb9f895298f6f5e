# repair against the built tree with the port delays read again
set ::clock_tree_built 1
source $::env(FAGEL_SDC_FILE)
repair_timing_helper
detailed_placement
