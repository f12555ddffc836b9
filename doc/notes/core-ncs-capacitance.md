# Capacitance at the NMOS cascode source nodes

The core bench (benches/core.sp, gs_core alone with bench loops for its bias) reads 256 to 295 fF at ncs on the extracted core, worst at ff_cold, against the 120 fF that the architecture budgets for the whole node (section "Gain, speed and power"). The schematic alone already gives 204 to 242 fF over the five corners, so the budget is missed before any wiring, and the pole at ncs (G/C at 100 MHz) falls from 3.64 to 3.88 GHz on the schematic to 2.99 to 3.10 GHz once drawn. The drawn core adds about 50 fF: 26 fF of wiring, mostly coupling to the tail and replica lines beside the ncs tracks, and about 20 fF that stays when the extracted wiring is removed, which comes from the devices being simulated finger by finger. The layout now keeps the ncs and pcs tracks at the edge of each row, gives them 0.3 um lines and the trunks nearest the rows, and ends every track at its last via, which took the wiring from 47 to 26 fF. The rows ncs_pole and ncs_capacitance of the gs_core configuration cover it and stand open until the device sizes or the budget are revisited.
