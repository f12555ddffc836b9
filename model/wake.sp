* model wake: the stage with the model from an unbounded power-down, pd released at 20 ns
.include ../benches/fixtures/stage.sp
.include ../benches/fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* 0.25 V differential in, so 0.5 V out in every conversion
Vin vin 0 0.25
Vhold hold_source 0 0

* pd is high at the operating point, which stands for a power-down of any length
Vpd pd_source 0 pwl(0 {vddd} 20n {vddd} 20.05n 0)

* The model bench sets wake_stop from tau_wake.
.csparam wake_stop={wake_stop}

.control
option method=gear
save v(outp) v(outn) v(vinp) v(vinn) v(ph1e) v(ph2) v(pd) i(vdda)
set xtrtol=7
tran 50p $&wake_stop 0 500p
let vid = v(vinp) - v(vinn)
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let idda = -i(vdda)
set wr_singlescale
wrdata model_wake.txt vid vod cm v(ph1e) v(ph2) v(pd) idda
.endc
.end
