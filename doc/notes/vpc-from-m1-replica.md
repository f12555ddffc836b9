# vpc from a poly resistor

vpc, the drain level of M1, M2 and the replica pair, was 10 uA through 22 kOhm of poly, so it followed the resistor's corner and not V_DSsat of M1. In the ac bench at ff_hot (schematic) M1 sat 7 mV into triode and at ss_hot 1 mV, while V_DSsat of M1 rises to 0.17 V at 105 C. vpc now comes from gs_bias as the source of a follower whose gate is a narrow shifter diode (0.8u, about seven times M1's density) on a copy of the vcmi tail replica, and the follower's current is sunk by an M1 finger mirrored from a diode-connected M1 finger on the same tail replica. That finger is held just beyond the edge of saturation, and M1 in the core now keeps 52 to 62 mV over V_DSsat at every corner. The rows pair_margin and cascode_margin hold M1 and M3 at 30 mV or more at mid-swing, and the swing bench prints both margins at the 1.0 Vpp points.

With M1 out of triode the gain at ff_hot only rose from 67.5 to 68.4 dB. The gain of gs_boost_n across the PMOS cascodes is 46 dB there (59 dB at tt), read at 10 Hz by hand on the ac deck at that corner, so the ff_hot gain is now set by that amplifier and not by the bottom of the stack.
