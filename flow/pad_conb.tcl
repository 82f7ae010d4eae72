# Sourced before each legalisation of the flow (PRE_*_TCL hooks in flow/config.mk): a tie cell
# (conb_1) beside some cells breaks the kit's npc.2 rule, so it keeps a site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
