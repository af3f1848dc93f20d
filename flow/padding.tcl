# A tie cell beside some cells breaks npc.2 in the kit's DRC, so every legalisation keeps a site free on each
# side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
