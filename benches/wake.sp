* wake: the stage wakes from power-down with a constant input
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhold hold_source 0 0
Vin vin 0 0.2

* power-down released just before a clock edge
* pd is high in the operating point, which stands for a power-down of any length: every node that
* only charge defines (the servo's reservoir, the CMFB capacitors, the bias gates behind their
* switches) starts where leakage leaves it, not where the last conversion left it. The clock edge
* at 50.78 ns then opens the first sample phase.
Vpd pd_source 0 pwl(0 {vddd} 50n {vddd} 50.05n 0)

.control
option method=gear reltol=1e-4
save v(vin) v(outp) v(outn) v(ph1e) v(ph2) v(pd)
set xtrtol=7

* record stops once the wake-up is decided
* The first amplify phase after pd falls ends at 109.37 ns.
let stop_at = 109.175n
let record_end = 2.35u
.include fixtures/settled_stop.sp

let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
set wr_singlescale
wrdata wake.txt v(vin) vod cm v(ph1e) v(ph2) v(pd)
.endc
.end
