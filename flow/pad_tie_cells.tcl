# Tie cell padding

# Keep one site free on each side of every tie cell before legalisation,
# because conb_1 beside some cells breaks npc.2 in the sky130hd layout.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
