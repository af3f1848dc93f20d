# timing repair on the built tree, with port budgets from its mean arrival
set ::clock_tree_built 1
source $::env(GIELO_SDC)
estimate_parasitics -placement
repair_timing_helper

source $::env(GIELO_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
