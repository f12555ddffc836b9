* startup: supply ramp of 1 us, then the output common mode and the tail current settle
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp
.include fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.xanalog.ncs_p xdut.xanalog.ncs_n
+ xdut.xanalog.ncg_p xdut.xanalog.ncg_n xdut.xanalog.pcs_p xdut.xanalog.pcs_n xdut.xanalog.pcg_p
+ xdut.xanalog.pcg_n xdut.xanalog.vtg xdut.xanalog.xcore.tail core_copies

* both supplies ramp together
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Vhold hold_source 0 0
Vpd pd_source 0 0
Vin vin 0 0

.control
option method=gear reltol=1e-4

* vcm comes from the ADC's reference buffer, which powers up with the supplies
alter @vvcm[pwl] = [ 0 0 1u 0.6 ]

* power-on reset
* The ADC holds rst_n low until the supplies are up, and the bench releases it at the end of the
* ramp. Released earlier, the phase generator starts while vddd is near its bridges' fixed
* threshold, and at ss_cold the run stopped there because d_cosim cannot go back when ngspice
* rejects a time step.
let supply_ramp = @vddd[pwl]
let logic_level = supply_ramp[length(supply_ramp) - 1]
alter @vrst[pwl] = [ 0 0 1u 0 1.00005u $&logic_level ]

save v(outp) v(outn) v(ph2) @n.xcopies.xm9.nsg13_lv_nmos[ids]
* The record runs to 3 us. The approach ends by 2.56 us at ss_hot, and the measurement needs four
* more conversions inside its windows after that.
* The time step is left to the error control up to 250 ps, as in the stage bench. ngspice lowers
* trtol from 7 to 1 in any circuit with XSPICE devices, which costs 60 to 70 % more time points,
* most of them at the clock edges. xtrtol puts the default back. Both settings give the same
* figures at tt, ss_cold and ff_cold.
set xtrtol=7
tran 50p 3u 0 250p
let cm = (v(outp) + v(outn))/2
let tail = @n.xcopies.xm9.nsg13_lv_nmos[ids]
set wr_singlescale
wrdata startup.txt cm tail v(ph2)
.endc
.end
