#------------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
#------------------------------------------------------------------------------
# Sourced by the flow's cts step (POST_CTS_TCL) with SKIP_CTS_REPAIR_TIMING
# set. The SDC read again counts the port budgets from the mean clock arrival
# at the registers, which only exists once the tree is built.
set ::clock_tree_built 1
source $::env(PLL_CONTROL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
