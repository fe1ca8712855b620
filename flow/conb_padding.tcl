# Tie cell padding

# Keep a site free on each side of every tie cell, because conb_1 beside some cells breaks the
# kit's npc.2 rule. The padding lives only in the session, so every legalising step sources this.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
