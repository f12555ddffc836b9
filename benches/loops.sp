* loops: phase margins of the CMFB, gain-boost and replica loops by Middlebrook injection
.include fixtures/stage.sp
.include fixtures/loops.sp

.control
* A failed operating point stops the run at once instead of falling back on a long transient.
optran 1 1 1 1n 2n 0

* supply ramp
set dut = ""
.include fixtures/supply_ramp.sp

save v(ph1) v(ph1_n) v(ph1e) v(ph1e_n) v(ph2) v(ph2_n) v(vddd) v(outp) v(outn)
save v(cmfb_hold) v(shift_p) v(shift_n) v(inp) v(inn) v(servo_hold) v(xservo.reservoir)
save v(vlg) v(vlg_core) v(pcg_p) v(pcg_p_core) v(pcg_n) v(pcg_n_core)
save v(ncg_p) v(ncg_p_core) v(ncg_n) v(ncg_n_core) v(vtg) v(vtg_core)
save i(vinject_vlg) i(vinject_pcg_p) i(vinject_pcg_n) i(vinject_ncg_p) i(vinject_ncg_n) i(vinject_vtg)

* operating point
* The ac runs below start from it.
op
let closure_error = abs(v(cmfb_hold) - v(vlg)) + abs(v(shift_p) - v(inp)) + abs(v(shift_n) - v(inn)) + abs(v(servo_hold) - v(xservo.reservoir))
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = (v(ph2) gt 0.9*v(vddd)) and (v(ph2_n) lt 0.1*v(vddd)) and (v(ph1) lt 0.1*v(vddd)) and (v(ph1_n) gt 0.9*v(vddd)) and (v(ph1e) lt 0.1*v(vddd)) and (v(ph1e_n) gt 0.9*v(vddd))
if gates_ok eq 0
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"

* Each loop is run twice, with voltage and then current injection at the same point, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). Tv is minus the driver-side voltage over the gs_core-side voltage,
* and Ti the current into the driver over the current into gs_core. A pair of points is driven
* with opposite phases for a differential loop and in phase for a common-mode loop.

* CMFB loop
alter @vinject_vlg[acmag] = 1
ac dec 40 10 20G
set voltage_plot = $curplot
let tv = -v(vlg)/v(vlg_core)
alter @vinject_vlg[acmag] = 0
alter @iinject_vlg[acmag] = 1
ac dec 40 10 20G
set cmfb_plot = $curplot
let into_driver = i(vinject_vlg)
let ti = into_driver/(1 - into_driver)
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter @iinject_vlg[acmag] = 0

* gs_boost_n differential loop
alter @vinject_pcg_p[acmag] = 1
alter @vinject_pcg_n[acmag] = 1
alter @vinject_pcg_n[acphase] = 180
ac dec 40 10 20G
set voltage_plot = $curplot
let tv = -(v(pcg_p) - v(pcg_n))/(v(pcg_p_core) - v(pcg_n_core))
alter @vinject_pcg_p[acmag] = 0
alter @vinject_pcg_n[acmag] = 0
alter @iinject_pcg_p[acmag] = 1
alter @iinject_pcg_n[acmag] = 1
alter @iinject_pcg_n[acphase] = 180
ac dec 40 10 20G
set boost_n_plot = $curplot
let into_driver = i(vinject_pcg_p) - i(vinject_pcg_n)
let ti = into_driver/(2 - into_driver)
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter @iinject_pcg_p[acmag] = 0
alter @iinject_pcg_n[acmag] = 0

* gs_boost_n common-mode loop
alter @vinject_pcg_p[acmag] = 1
alter @vinject_pcg_n[acmag] = 1
alter @vinject_pcg_n[acphase] = 0
ac dec 40 10 20G
set voltage_plot = $curplot
let tv = -(v(pcg_p) + v(pcg_n))/(v(pcg_p_core) + v(pcg_n_core))
alter @vinject_pcg_p[acmag] = 0
alter @vinject_pcg_n[acmag] = 0
alter @iinject_pcg_p[acmag] = 1
alter @iinject_pcg_n[acmag] = 1
alter @iinject_pcg_n[acphase] = 0
ac dec 40 10 20G
set boost_n_cm_plot = $curplot
let into_driver = i(vinject_pcg_p) + i(vinject_pcg_n)
let ti = into_driver/(2 - into_driver)
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter @iinject_pcg_p[acmag] = 0
alter @iinject_pcg_n[acmag] = 0

* gs_boost_p differential loop
alter @vinject_ncg_p[acmag] = 1
alter @vinject_ncg_n[acmag] = 1
alter @vinject_ncg_n[acphase] = 180
ac dec 40 10 20G
set voltage_plot = $curplot
let tv = -(v(ncg_p) - v(ncg_n))/(v(ncg_p_core) - v(ncg_n_core))
alter @vinject_ncg_p[acmag] = 0
alter @vinject_ncg_n[acmag] = 0
alter @iinject_ncg_p[acmag] = 1
alter @iinject_ncg_n[acmag] = 1
alter @iinject_ncg_n[acphase] = 180
ac dec 40 10 20G
set boost_p_plot = $curplot
let into_driver = i(vinject_ncg_p) - i(vinject_ncg_n)
let ti = into_driver/(2 - into_driver)
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter @iinject_ncg_p[acmag] = 0
alter @iinject_ncg_n[acmag] = 0

* gs_boost_p common-mode loop
alter @vinject_ncg_p[acmag] = 1
alter @vinject_ncg_n[acmag] = 1
alter @vinject_ncg_n[acphase] = 0
ac dec 40 10 20G
set voltage_plot = $curplot
let tv = -(v(ncg_p) + v(ncg_n))/(v(ncg_p_core) + v(ncg_n_core))
alter @vinject_ncg_p[acmag] = 0
alter @vinject_ncg_n[acmag] = 0
alter @iinject_ncg_p[acmag] = 1
alter @iinject_ncg_n[acmag] = 1
alter @iinject_ncg_n[acphase] = 0
ac dec 40 10 20G
set boost_p_cm_plot = $curplot
let into_driver = i(vinject_ncg_p) + i(vinject_ncg_n)
let ti = into_driver/(2 - into_driver)
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter @iinject_ncg_p[acmag] = 0
alter @iinject_ncg_n[acmag] = 0

* replica loop
alter @vinject_vtg[acmag] = 1
ac dec 40 10 20G
set voltage_plot = $curplot
let tv = -v(vtg)/v(vtg_core)
alter @vinject_vtg[acmag] = 0
alter @iinject_vtg[acmag] = 1
ac dec 40 10 20G
let into_driver = i(vinject_vtg)
let ti = into_driver/(1 - into_driver)
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)

* loop gains in one plot
let cmfb = {$cmfb_plot}.t
let boost_n = {$boost_n_plot}.t
let boost_n_cm = {$boost_n_cm_plot}.t
let boost_p = {$boost_p_plot}.t
let boost_p_cm = {$boost_p_cm_plot}.t
let replica = t

* figures
* The margin is taken at every 0 dB crossing and the smallest is printed, and the unity-gain
* frequency is the last falling crossing. The DC loop gain is read at 10 Hz. The peak is printed
* too, because the off switches on vlg and the open outputs take the loop gain of the CMFB and of
* the differential boost loops away at low frequencies, where the clocked stage never is.
let failures = 0
foreach name cmfb boost_n boost_n_cm boost_p boost_p_cm replica
  let gain = db({$name})
  let margin = 180 - abs(180/pi*ph({$name}))
  let points = length(gain)
  let above = gain gt 0
  let crossings = floor(mean(abs(above[0,points-2] - above[1,points-1]))*(points - 1) + 0.5)
  let dc_db = gain[0]
  let peak_db = vecmax(gain)
  echo "{$name}_dc_db = $&dc_db"
  echo "{$name}_peak_db = $&peak_db"
  if crossings eq 0
    echo "error: the $name loop gain never crosses 0 dB, so it has no phase margin"
    let failures = failures + 1
    continue
  end
  if gain[points-1] gt 0
    echo "error: the $name loop gain is still above 0 dB at the end of the sweep"
    let failures = failures + 1
    continue
  end
  let ugf_hz = -1
  meas ac ugf_hz when gain=0 fall=last
  let pm_deg = 1e99
  let k = 1
  while k le crossings
    let margin_k = -1
    meas ac margin_k find margin when gain=0 cross=$&k
    if margin_k lt 0
      let pm_deg = -1
      break
    end
    if margin_k lt pm_deg
      let pm_deg = margin_k
    end
    let k = k + 1
  end
  if ugf_hz le 0 or pm_deg lt 0
    echo "error: a 0 dB crossing of the $name loop gain was not measured"
    let failures = failures + 1
    continue
  end
  let ugf_mhz = ugf_hz/1e6
  echo "{$name}_ugf_mhz = $&ugf_mhz"
  echo "{$name}_pm_deg = $&pm_deg"
end
if failures gt 0
  quit 1
end
.endc
.end
