* ac: open-loop gain, unity-gain frequency and phase margin with the stage load
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp
.include fixtures/static_nodeset.sp

.control
* A failed operating point must stop the run. The transient fallback would otherwise return the
* state after a short transient, with the inductive closures still open, as if it were a DC solution.
optran 1 1 1 1n 2n 0
op
let closure_error = abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)) + abs(v(servo_hold) - v(xdut.xservo.reservoir))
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
let out_diff = 1000*(v(outp) - v(outn))
echo "out_cm_v = $&out_cm"
echo "out_diff_mv = $&out_diff"

* headroom of the core
* V_DS - V_DSsat of M1 to M6, both halves
foreach dev xm1 xm2 xm3 xm4
  let m = 1000*(@n.xdut.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$dev}.nsg13_lv_nmos[vdss])
  echo "{$dev}_margin_mv = $&m"
end
foreach dev xm5 xm6
  let m = 1000*(abs(@n.xdut.xcore.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.{$dev}.nsg13_lv_pmos[vdss]))
  echo "{$dev}_margin_mv = $&m"
end
let m7_vsd = 1000*(v(vdda) - v(xdut.pcs_p))
let tail_ua = 1e6*@n.xdut.xcore.xm9.nsg13_lv_nmos[ids]
echo "m7_vsd_mv = $&m7_vsd"
echo "tail_ua = $&tail_ua"
let supply_ua = -1e6*i(vdda)
echo "supply_ua = $&supply_ua"

* open loop
ac dec 20 1 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = abs(gain)
let gain_phase = 180/pi * cph(gain)
meas ac gain_dc find gain_mag at=10
meas ac ugf_hz when gain_mag=1 fall=1
meas ac phase_ugf find gain_phase when gain_mag=1 fall=1
let gain_db = 20*log10(gain_dc)
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* tail current against the input common mode
* The inputs are moved from vcmi in 25 mV steps, and the replica loop should hold the tail.
set shift = -0.05
foreach tag m50 m25 0 p25 p50
  alter vcm_shift_p = $shift
  alter vcm_shift_n = $shift
  op
  let closure_error = abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)) + abs(v(servo_hold) - v(xdut.xservo.reservoir))
  if closure_error gt 1e-3
    echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
    quit 1
  end
  let tail_ua = 1e6*@n.xdut.xcore.xm9.nsg13_lv_nmos[ids]
  echo "tail_{$tag}_ua = $&tail_ua"
  echo "vtg_{$tag}_v = $&v(xdut.vtg)"
  let next_shift = $shift + 0.025
  set shift = "$&next_shift"
end
.endc
.end
