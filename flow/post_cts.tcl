# After the clock tree (POST_CTS_TCL; the flow's own repair after the tree is skipped,
# SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the tree built, so that its clocks are
# propagated, then setup and hold repaired at both corners and the result legalised.
# SDC_FILE is no longer set at this stage: flow/config.mk passes the path as TV_SDC.
set ::clock_tree_built 1
source $::env(TV_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(FLOW_ROOT)/flow/pad_conb.tcl
detailed_placement
check_placement -verbose
