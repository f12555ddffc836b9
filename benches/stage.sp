* stage: gain-of-2 stage clocked through a sequence of inputs
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhold hold_source 0 0
Vpd pd_source 0 0

* the slow loops start at this corner's static levels
.include fixtures/static_start.sp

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
save v(vin) v(outp) v(outn) v(ph1e) v(ph2) v(vdda) v(vddd) i(vdda) i(vddd) v(inp) v(inn) v(vcmi)
* trtol back at its default of 7, which ngspice lowers to 1 for the XSPICE bridges
set xtrtol=7
* The time step is left to the error control up to 250 ps, instead of the print step's 20 ps.
* At tt that gave the same figures (error 0.037686 against 0.037695 % FS) in 60 % of the time.
tran 20p 950n 300n 250p
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata stage.txt v(vin) vod v(ph1e) v(ph2)
let supply_w = -(i(vdda)*v(vdda) + i(vddd)*v(vddd))
meas tran supply_avg avg supply_w from=386.72n to=886.72n
let power_mw = 1000*supply_avg
echo "power_mw = $&power_mw"

* settled common mode at the end of the last amplify phase, 0.2 ns before ph2 falls
let out_cm = (v(outp) + v(outn))/2
let half = 0.5*vecmax(v(vddd))
let ph2_end = -1
meas tran ph2_end when v(ph2)=$&half fall=last
if ph2_end lt 900n
  echo "error: the last amplify phase does not end in the record"
  quit 1
end
let probe = ph2_end - 0.2n
let out_cm_end = -1
meas tran out_cm_end find out_cm at=$&probe
if out_cm_end lt 0
  echo "error: the output common mode at the end of the amplify phase was not measured"
  quit 1
end
echo "out_cm_v = $&out_cm_end"

* input common-mode excursion in the amplify phase
* The summing nodes' common mode against vcmi, over the amplify phases of the measured cycles. The
* replica loop must hold the tail over twice this.
let in_ph2 = v(ph2) gt half
let excursion = 1000*abs((v(inp) + v(inn))/2 - v(vcmi))*in_ph2
let sum_cm_excursion_mv = -1
meas tran sum_cm_excursion_mv max excursion from=386.72n to=886.72n
if sum_cm_excursion_mv le 0
  echo "error: the summing nodes' excursion in the amplify phase was not measured"
  quit 1
end
echo "sum_cm_excursion_mv = $&sum_cm_excursion_mv"
.endc
.end
