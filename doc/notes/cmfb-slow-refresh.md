# CMFB refresh too slow for the stage bench

The whole sign-off run at tt gave a stage transfer error of 1.43 % FS. The first two conversions
with a signal were off by -16 and +8 mV, and the output common mode in the amplify phase climbed
from 0.27 V at 300 ns to 0.54 V at 944 ns. With the common mode that low, the summing nodes sat
20 to 80 mV under vcmi, so the replica loop drove vtg to the rail and the tail current fell to
280 to 570 uA.

The cause was the refresh ratio of gs_cmfb. Each 50 fF refresh capacitor shared its charge with
the 150 fF sense capacitor and about 120 fF of load-gate capacitance on vlg, so an error shrank by
only about 15 % a cycle. The operating point at the start leaves vlg near 1.1 V, and from there the
common mode needed more than a microsecond to settle.

The refresh capacitors are now 300 fF, so an error about halves each cycle. They meet the outputs
and vlg in ph1, while the reset switches hold the outputs at vcm, and are recharged to vcm - vbl in
ph2, so the larger capacitors load the outputs only outside the amplify phase. The transmission
gates grew to 2 um NMOS and 4 um PMOS to charge 300 fF within the phase at ss_cold. The stage
bench at tt then gave 0.00675 % FS, 0.5923 V common mode at the end of ph2 and 1.44 mW
(signoff sim, stage bench, tt, schematic).
