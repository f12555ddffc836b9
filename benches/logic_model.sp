* logic_model: gs_phases clocking the gain-of-2 stage around the OTA model
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* hold for eight clocks in the amplify phase of the sixth conversion
* Conversion k opens at 11.72 ns + 62.5 ns k. Hold rises in the middle of its state 10 and falls
* in the middle of a clock period, away from both clock edges.
Vhold hold_source 0 pwl(0 0 365.2n 0 365.25n {vddd} 396.45n {vddd} 396.5n 0)
Vpd pd_source 0 0

* one differential input a conversion, changed 45 ns into the conversion, in the amplify phase
Vin vin 0 pwl(0 0.1
+ 56.72n 0.1 56.77n -0.24
+ 119.22n -0.24 119.27n 0.24
+ 181.72n 0.24 181.77n -0.125
+ 244.22n -0.125 244.27n 0.18
+ 306.72n 0.18 306.77n -0.2
+ 369.22n -0.2 369.27n 0.05)

.control
option method=gear reltol=1e-4
save v(vin) v(outp) v(outn) v(hold) v(ph1) v(ph1_n) v(ph1e) v(ph1e_n) v(ph2) v(ph2_n)
* trtol back at its default of 7, which ngspice lowers to 1 for the XSPICE bridges
set xtrtol=7
tran 20p 485n 0 250p
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata logic_model.txt v(vin) vod v(hold) v(ph1) v(ph1_n) v(ph1e) v(ph1e_n) v(ph2) v(ph2_n)
echo "logic_model done"
.endc
.end
