# lo_ctrl: after the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC again with the tree
# built, so the ports' budgets follow the propagated clock, then the flow's timing repair and legalisation.
set ::clock_tree_built 1
source $::env(LO_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
