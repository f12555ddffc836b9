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
* The run pauses 0.2 ns before each clock edge that ends an amplify phase (the first at 109.37 ns,
* then every 62.5 ns). It ends after six conversions in a row with the output common mode within
* 8 mV of vcm and moving by at most 0.5 mV, and the stage error moving by at most 0.1 mV. That
* leaves measure.wake four settled conversions for its reference, and the servo ratio a final
* value within about 2 mV, at well under the CPU time of a fixed 2.35 us record. A stage that never
* settles runs to 2.35 us, where the measurement finds the wake-up undecided or over 2 us.
let stop_at = 109.175n
let settled = 0
let cm_before = 0
let error_before = 0
stop when time > $&stop_at
tran 50p 2.35u 0 250p
let points = length(time)
while time[points - 1] lt 2.3499u
  let cm_now = (v(outp)[points - 1] + v(outn)[points - 1])/2
  let error_now = v(outp)[points - 1] - v(outn)[points - 1] - 2*v(vin)[points - 1]
  if abs(cm_now - 0.6) le 8m and abs(cm_now - cm_before) le 0.5m and abs(error_now - error_before) le 0.1m
    let settled = settled + 1
  else
    let settled = 0
  end
  let cm_before = cm_now
  let error_before = error_now
  if settled ge 6
    break
  end
  let stop_at = stop_at + 62.5n
  delete all
  stop when time > $&stop_at
  resume
  let points = length(time)
end
let record_us = 1e6*time[points - 1]
echo "record_us = $&record_us"

let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
set wr_singlescale
wrdata wake.txt v(vin) vod cm v(ph1e) v(ph2) v(pd)
.endc
.end
