# Phase generator in the stock flow: floorplan and density rules

The first run of the flow script put gs_phases on a 40 x 40 um core (510 um2 of cells at 34 %).
The platform's power grid stopped at the floorplan with PDN-0185: its TopMetal1 stripes are 2.2 um
wide at a 75.6 um pitch with a 13.6 um offset, and the ring takes the rest, so a core that narrow
cannot hold them. The core is now 60 x 60 um inside a 100 x 100 um die (the platform's 17.5 um
margin for the ring), and the run goes through. The cells cover about 18 % of it after the clock
tree and the hold repair, which is of no concern for a block of 35 cells.

KLayout's DRC of the routed GDS with the kit flow's deck then gave 15 markers, every one a global
density rule over the whole die (Activ, GatPoly and Metal1 to Metal5 density, the Metal fill
coverage over 800 x 800 um2, TopMetal density). A run with the flow's own metal fill (USE_FILL)
still gave 13, because the fill adds no Activ or GatPoly and leaves Metal1 under 35 % on a small
die. These rules hold over a chip's area after its fill, not over a block that the chip places.
The flow script therefore runs the kit flow's full deck (sg13g2_maximal) with its density switch
off, and every other rule of that deck is counted. The run that closed the rows (flow bench,
signoff sim) gave no marker, no detailed-routing violation and no antenna violation, with a worst
setup slack of 1.757 ns (slow) and a worst hold slack of 0.150 ns (fast), 5 % derate on both.

The hold repair put a delay cell on each of hold and rst_n, because the inputs are budgeted from
the ideal clock edge (0 ns minimum input delay) while the registers see 0.13 ns (fast) to 0.29 ns (slow) of clock
tree. The outputs keep a plain buffer after each phase flop, which the logic bench accepts as a
phase straight from its flop.
