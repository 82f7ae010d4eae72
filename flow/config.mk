# tv_logic through the kit's stock OpenROAD-flow-scripts, platform sky130hd.
# Read by $FLOW_HOME's Makefile (DESIGN_CONFIG); flow/run.sh sets FLOW_ROOT (the repository's
# root) and WORK_HOME (build/flow), so nothing is written under $FLOW_HOME.
export DESIGN_NAME     = tv_logic
export DESIGN_NICKNAME = tervane_logic
export PLATFORM        = sky130hd

# SystemVerilog, one module a file: yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
# the flow deletes SDC_FILE from its environment after floorplan; POST_CTS_TCL reads this name
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
# No full-adder cells for adders: the search count's 13-bit subtraction as a ripple of fa cells
# takes 10 ns at the slow corner (0.93 ns a bit); abc's own adders are faster.
export ADDER_MAP_FILE    :=
export TV_SDC             = $(FLOW_ROOT)/flow/constraint.sdc

# Repair both ends, one Liberty each. Slow: ss at -40 C and 1.60 V, the slowest ss view of the
# kit at the supply's low end or under it (at 1.6 V these cells are slower cold than hot: see the
# flow note). Fast: ff at -40 C and 1.95 V, the fastest view (above the 1.89 V top of the supply).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Small block: a third of the core in cells, room for the hold buffers of the fast corner
export CORE_UTILIZATION = 30
# 2 um between core and die (the flow's default is 1 um). The power grid's met4 straps fall
# every 27.14 um from the core's corner, and one that lands on the core's edge reaches 0.34 um
# past it with its via stacks to the met1 rails (met2 and met3 pads); the pins on the die's edge
# are met3 (left, right) and met2 (top, bottom), 0.8 um long. With 1 um a pin beside such a
# pad is under met3's 0.3 um spacing and the router cannot move either (the flow note, failure 7)
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
# hold repaired to 0.1 ns over the limit, setup to 0.1 ns, at both corners in the flow's own timing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree with the SDC read again (clock_tree_built set): see flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl
# conb_1 (tie cells) padded a site each side before each legalisation (npc.2 beside some cells)
export PRE_DETAIL_PLACE_TCL   = $(FLOW_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL            = $(FLOW_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_ROOT)/flow/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_ROOT)/flow/pad_conb.tcl

# Detailed routing takes the pin access that global routing computed (pin_access in the stock
# global_route.tcl, kept in the database) in place of computing it again (about 76 s of CPU of
# the flow's 390, `signoff sim ... flow` on this machine): the stock arguments
# (DETAILED_ROUTE_END_ITERATION's 64, verbose 1, a DRC report every 5 iterations) and
# -no_pin_access. The flow's reports came out byte for byte the same (routing, DRC, timing;
# the same 11070 vias). Not met yet: a diode from the antenna repair after detailed routing,
# whose pins would then have no access computed (the repair found nothing to do so far)
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
