#------------------------------------------------------------------------------
# tie_padding.tcl  one free site each side of the tie cell
#------------------------------------------------------------------------------
# The kit's conb_1 beside some cells breaks the npc.2 spacing rule in the
# GDS, which the router does not check. Sourced before each legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
