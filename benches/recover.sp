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
* As in the wake bench, the run pauses 0.2 ns before each clock edge that ends an amplify phase
* after pd falls at 1805 ns (the first at 1867.19 ns), and ends after six settled conversions in a
* row. A stage that never recovers runs to 4.1 us, 2.3 us past that fall.
let stop_at = 1866.99n
let settled = 0
let cm_before = 0
let error_before = 0
stop when time > $&stop_at
tran 50p 4.1u 0 250p
let points = length(time)
while time[points - 1] lt 4.0999u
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
wrdata recover.txt v(vin) vod cm v(ph1e) v(ph2) v(pd)
.endc
.end
