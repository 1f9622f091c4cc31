# the port budgets move from the clock port to the mean arrival at the registers once the tree is built
set ::clock_tree_built 1
source $::env(CDR_FLOW_DIR)/implementation.sdc

repair_timing_helper
detailed_placement
check_placement -verbose
