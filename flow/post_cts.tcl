# ============================================================================
# post_cts.tcl  Port budgets from the built tree, then repair
# ============================================================================

# The SDC places the port delays at the mean clock arrival, which exists
# only once the tree is built, so it is read again here before repair.
set ::clock_tree_built 1
source $::env(ENSOR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
