# =============================================================================
# post_cts.tcl              Port budgets on the built tree, then repair
# =============================================================================
# The port delays count from the mean clock arrival at the registers, which
# exists only once the tree is built, so the constraints are read again here.
set ::clock_tree_built 1
source $::env(MAGLO_SDC_FILE)
set_propagated_clock [all_clocks]

repair_timing_helper

detailed_placement
check_placement -verbose
