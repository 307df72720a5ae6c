# Sourced by the stock flow before each legalisation (the padding is not kept in the database).
# conb_1 beside some cells breaks the kit's npc.2 (nitride poly cut spacing) in the GDS: one site
# of padding on each side keeps its neighbours off.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
