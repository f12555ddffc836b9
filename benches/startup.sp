* startup: supply ramp of 1 us, then the output common mode and the tail current settle
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

* both supplies ramp together
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Vhold hold_source 0 0
Vin vin 0 0

.control
option method=gear reltol=1e-4

* vcm comes from the ADC's reference buffer, which powers up with the supplies
alter @vvcm[pwl] = [ 0 0 1u 0.6 ]

save v(outp) v(outn) v(ph2) @n.xdut.xanalog.xcore.xm9.nsg13_lv_nmos[ids]
tran 50p 2.8u
let cm = (v(outp) + v(outn))/2
let tail = @n.xdut.xanalog.xcore.xm9.nsg13_lv_nmos[ids]
set wr_singlescale
wrdata startup.txt cm tail v(ph2)
.endc
.end
