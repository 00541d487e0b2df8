# conb_1 beside some cells breaks npc.2 (nitride poly cut spacing): one site of padding on each side
# before the step's legalisation; the step's own -global padding does not override a master's
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
