* pd_current: supply current of the IP and its reference source in power-down
.include ../ip/gonfalon_swing.sp
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.include fixtures/clocked.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhold hold_source 0 0
Vin vin 0 0

* powered up in the operating point, powered down at 5 ns before the reset lets go
* The current is averaged from 0.25 us, long after every branch has turned off.
Vpd pd_source 0 pwl(0 0 5n 0 5.05n {vddd})

.control
option method=gear reltol=1e-4

* clock held low
* The ADC stops the clock between bursts. A running clock adds the input buffer's switching,
* about 3.6 uA from vddd at 256 MHz at tt.
alter @vclk[pulse] = [ 0 0 0 50p 50p 1.903125n 3.90625n ]

save i(vdda) i(vddd) v(pd)
set xtrtol=7
tran 50p 0.4u 0 1n

* vdda feeds the IP and the reference source's output device, vddd the logic, the switch drivers
* and the trim DAC, so the two together count the IP and its reference source.
let pd_vdda = 1
let pd_vddd = 1
meas tran pd_vdda avg i(vdda) from=0.25u to=0.4u
meas tran pd_vddd avg i(vddd) from=0.25u to=0.4u
if pd_vdda gt 0
  echo "error: the vdda current in power-down was not measured"
  quit 1
end
if pd_vddd gt 0
  echo "error: the vddd current in power-down was not measured"
  quit 1
end
let pd_vdda_ua = -1e6*pd_vdda
let pd_vddd_ua = -1e6*pd_vddd
let pd_current_ua = pd_vdda_ua + pd_vddd_ua
echo "pd_current_ua = $&pd_current_ua"
echo "pd_vdda_ua = $&pd_vdda_ua"
echo "pd_vddd_ua = $&pd_vddd_ua"
.endc
.end
