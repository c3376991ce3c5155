# ---------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then repair
# ---------------------------------------------------------------------------

# The port delays count from the mean clock arrival, which exists only once the
# tree is built, so the constraints are read again before repair. Parasitics
# are then estimated again, because a load set after them is timed wrongly.
set ::clock_tree_built 1
source $::env(ILITRIP_SDC)
estimate_parasitics -placement

repair_timing_helper

source $::env(PROJECT_FLOW)/tie_padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
