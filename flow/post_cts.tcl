# ------------------------------------------------------------------------------
# post_cts.tcl   port budgets from the built tree, then repair
# ------------------------------------------------------------------------------
# The SDC is read again once the tree exists, so that the word-clock ports
# count from the mean arrival of the tree. SDC_FILE is unset at this stage.
set ::clock_tree_built 1
source $::env(DQ_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
