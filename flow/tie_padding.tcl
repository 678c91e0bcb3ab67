# ------------------------------------------------------------------
# tie_padding.tcl  One site either side of each tie cell
# ------------------------------------------------------------------
# conb_1 beside some cells breaks the kit's npc.2 rule, so it is padded
# in every session that legalises the placement.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
