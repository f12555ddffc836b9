* stage: gain-of-2 stage clocked through a sequence of inputs
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhold hold_source 0 0

* one differential input a conversion, changed in the amplify phase
* Conversion k opens at 11.72 ns + 62.5 ns k, and its input is sampled at 23.4 ns into it.
Vin vin 0 pwl(0 0
+ 431.72n 0 431.77n 0.25
+ 494.22n 0.25 494.27n -0.25
+ 556.72n -0.25 556.77n 0.125
+ 619.22n 0.125 619.27n -0.2
+ 681.72n -0.2 681.77n 0.24
+ 744.22n 0.24 744.27n -0.07
+ 806.72n -0.07 806.77n 0.18
+ 869.22n 0.18 869.27n -0.24)

.control
option method=gear reltol=1e-4
save v(vin) v(outp) v(outn) v(ph1e) v(ph2) v(vdda) v(vddd) i(vdda) i(vddd)
tran 20p 950n 300n
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata stage.txt v(vin) vod v(ph1e) v(ph2)
let supply_w = -(i(vdda)*v(vdda) + i(vddd)*v(vddd))
meas tran supply_avg avg supply_w from=386.72n to=886.72n
let power_mw = 1000*supply_avg
echo "power_mw = $&power_mw"

* settled common mode at the end of the last amplify phase
let out_cm = (v(outp) + v(outn))/2
meas tran out_cm_v find out_cm at=944.5n
echo "out_cm_v = $&out_cm_v"
.endc
.end
