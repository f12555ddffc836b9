* model THD: coherent sine through the gain-of-2 stage, output read at the end of every ph2
.include ../benches/fixtures/stage.sp
.include ../benches/fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* 0.5 Vpp differential in, so 1 Vpp out
* 7 cycles in 32 conversions of 62.5 ns, so 3.5 MHz.
Vin vin 0 sin(0 0.25 3.5meg)
Vhold hold_source 0 0
Vpd pd_source 0 0

.control
* Default reltol and a 500 ps step cap: the record costs half the CPU time of reltol 1e-4 with a
* 200 ps cap, and its distortion floor at tt rose from -109 dB to -86 dB with the model.
option method=gear
save v(outp) v(outn) v(ph2)
set xtrtol=7
tran 50p 2.15u 0 500p
let vod = v(outp) - v(outn)
set wr_singlescale
wrdata model_thd.txt vod v(ph2)
.endc
.end
