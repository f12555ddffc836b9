* recover: the settled stage through a short power-down pulse and a power-down of 1 us
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhold hold_source 0 0

* the slow loops start at this corner's static levels
.include fixtures/static_start.sp

* constant input, zero in the operating point as in the settle bench
Vin vin 0 pwl(0 0 1n 0 1.05n 0.2)

* power-down
* A 30 ns pulse in the sample phase of conversion 3, then, once the stage has recovered, 1 us from
* the middle of the amplify phase of conversion 12 (ph2 runs from 793 to 820 ns).
Vpd pd_source 0 pwl(0 0 200n 0 200.05n {vddd} 230n {vddd} 230.05n 0
+ 805n 0 805.05n {vddd} 1805n {vddd} 1805.05n 0)

.control
option method=gear reltol=1e-4
save v(vin) v(outp) v(outn) v(ph1e) v(ph2) v(pd)
set xtrtol=7

* record stops once the last recovery is decided
* pd falls for the last time at 1805 ns, and the first amplify phase after it ends at 1867.19 ns.
let stop_at = 1866.99n
let record_end = 4.1u
.include fixtures/settled_stop.sp

let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
set wr_singlescale
wrdata recover.txt v(vin) vod cm v(ph1e) v(ph2) v(pd)
.endc
.end
