# conb_1 next to some cells breaks the kit's npc.2 rule, so it keeps a site clear on each side.
# The padding lives in the placer's memory only, which is why every stage that legalises sources this.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
