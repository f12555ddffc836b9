* settle: 0.1 % settling of the stage after a -0.125 V to +0.125 V input step
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* the slow loops start at this corner's static levels
.include fixtures/static_start.sp

* -0.125 V until the amplify phase of conversion 7, then +0.125 V for conversion 8
* The input is 0 at the operating point, as in the stage bench, and goes to -0.125 V at 2 ns,
* before the first sample phase. Solved with -0.125 V, the static start missed its operating
* point at ff_hot.
Vin vin 0 pwl(0 0 2n 0 2.05n -0.125 494.22n -0.125 494.27n 0.125)

* clock held in the amplify phase of conversion 8
* Conversion 8 opens at 511.72 ns, and its amplify phase at 542.97 ns. Hold rises in state 8,
* so the counter stays there and ph2 stays high for the final value.
Vhold hold_source 0 pwl(0 0 544n 0 544.05n {vddd})
Vpd pd_source 0 0

.control
option method=gear reltol=1e-4
save v(outp) v(outn) v(ph2)
* trtol back at its default of 7, which ngspice lowers to 1 for the XSPICE bridges
set xtrtol=7
* The time step is left to the error control up to 100 ps, a fifth of the stage bench's, because
* the settling time is read at a band crossing.
tran 20p 770n 480n 100p
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata settle.txt vod v(ph2)
.endc
.end
