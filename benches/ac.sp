* ac: open-loop gain, unity-gain frequency and phase margin with the stage load
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp
.include fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.ncs_p xdut.ncs_n xdut.ncg_p xdut.ncg_n xdut.pcs_p xdut.pcs_n
+ xdut.pcg_p xdut.pcg_n xdut.vtg xdut.xcore.tail core_copies

.control
* Tight tolerances, so that two solutions of one circuit agree to well under 10 uV. A failed
* operating point stops the run at once instead of falling back on a long transient.
option reltol=1e-5 vntol=1e-9
optran 1 1 1 1n 2n 0
save all @n.xcopies.xm9.nsg13_lv_nmos[ids]

* operating point
* ngspice's own solve from nothing: gmin stepping, then source stepping, which ramps the supplies
* under the steady reference current.
op
let closure_error = abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn))
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = (v(ph2) gt 0.9*v(vddd)) and (v(ph2_n) lt 0.1*v(vddd)) and (v(ph1) lt 0.1*v(vddd)) and (v(ph1_n) gt 0.9*v(vddd)) and (v(ph1e) lt 0.1*v(vddd)) and (v(ph1e_n) gt 0.9*v(vddd))
if gates_ok eq 0
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
set op_plot = $curplot
let out_cm = (v(outp) + v(outn))/2
let out_diff = 1000*(v(outp) - v(outn))
echo "out_cm_v = $&out_cm"
echo "out_diff_mv = $&out_diff"
let outp_op = v(outp)
let outn_op = v(outn)

* headroom of the core
* V_DS - V_DSsat of M1 to M6, both halves
foreach dev xm1 xm2 xm3 xm4
  let m = 1000*(@n.xcopies.{$dev}.nsg13_lv_nmos[vds] - @n.xcopies.{$dev}.nsg13_lv_nmos[vdss])
  echo "{$dev}_margin_mv = $&m"
end
foreach dev xm5 xm6
  let m = 1000*(abs(@n.xcopies.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xcopies.{$dev}.nsg13_lv_pmos[vdss]))
  echo "{$dev}_margin_mv = $&m"
end
let m7_vsd = 1000*(v(vdda) - v(xdut.pcs_p))
let tail_ua = 1e6*@n.xcopies.xm9.nsg13_lv_nmos[ids]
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
* Both inputs start 50 mV off vcmi and come back to it in 25 mV steps by continuation, and the
* replica loop should hold the tail. Each sweep's first point is a solve of its own, so each sweep
* ends at the operating level by a path of its own, and must land on the operating point: a
* difference would mean a second operating point.
foreach start 0.05 -0.05
  if $start gt 0
    set side = p
  else
    set side = m
  end
  let shift_step = -$start/2
  dc vcm_shift $start 0 $&shift_step
  let closure_error = vecmax(abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)))
  if closure_error gt 1e-3
    echo "error: a point of the common-mode sweep is not a DC solution, its loop closures disagree by $&closure_error V"
    quit 1
  end
  let tail = 1e6*@n.xcopies.xm9.nsg13_lv_nmos[ids]
  let vtg = v(xdut.vtg)
  if length(tail) ne 3
    echo "error: the common-mode sweep has $&length(tail) points, expected 3"
    quit 1
  end
  let error_here = 1e6*(abs(v(outp)[2] - {$op_plot}.outp_op) + abs(v(outn)[2] - {$op_plot}.outn_op))
  set error_{$side} = "$&error_here"
  let tail_50 = tail[0]
  let tail_25 = tail[1]
  let vtg_50 = vtg[0]
  let vtg_25 = vtg[1]
  echo "tail_{$side}25_ua = $&tail_25"
  echo "tail_{$side}50_ua = $&tail_50"
  echo "vtg_{$side}25_v = $&vtg_25"
  echo "vtg_{$side}50_v = $&vtg_50"
end
let start_error = $error_p
if $error_m gt $error_p
  let start_error = $error_m
end
echo "op_agreement_uv = $&start_error"
.endc
.end
