* ac: open-loop gain, unity-gain frequency and phase margin with the stage load
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp
.include fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.ncs_p xdut.ncs_n xdut.ncg_p xdut.ncg_n xdut.pcs_p xdut.pcs_n
+ xdut.pcg_p xdut.pcg_n xdut.vtg xdut.xcore.tail core_copies

.control
* Tighter tolerances, so that two solutions of one circuit agree to well under 10 uV. A failed
* operating point stops the run at once instead of falling back on a long transient.
option reltol=1e-4 vntol=1e-7
optran 1 1 1 1n 2n 0

* operating point
* ngspice's own solve from nothing: the direct iteration, gmin stepping, then source stepping, which
* ramps the supplies under the steady reference current.
op
let closure_error = v(closure)
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = v(gates)
if gates_ok lt 0.5
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
set op_plot = $curplot
let out_cm = (v(outp) + v(outn))/2
let out_diff = 1000*(v(outp) - v(outn))
echo "out_cm_v = $&out_cm"
echo "out_diff_mv = $&out_diff"
let reservoir_v = v(xdut.xservo.reservoir)
echo "servo_reservoir_v = $&reservoir_v"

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
let tail_mv = 1000*v(xdut.xcore.tail)
echo "tail_mv = $&tail_mv"
let supply_ua = -1e6*i(vdda)
echo "supply_ua = $&supply_ua"

* second start
* The circuit is solved again from a differential output of 100 mV, a start of its own, and brought
* back to the operating point by continuation. It must land on the same solution: a difference
* means a second operating point.
let outp_op = v(outp)
let outn_op = v(outn)
dc vlevel 0.1 0 -0.02
let closure_error = vecmax(v(closure))
if closure_error gt 1e-3
  echo "error: a point of the return sweep is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let back = length(v(outp)) - 1
let start_error = 1e6*(abs(v(outp)[back] - {$op_plot}.outp_op) + abs(v(outn)[back] - {$op_plot}.outn_op))
echo "op_agreement_uv = $&start_error"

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

* response for the datasheet's plot
let gain_mag_db = 20*log10(gain_mag)
wrdata ac.txt gain_mag_db gain_phase

* tail current against the input common mode
* Both inputs move together from vcmi, and the replica loop should hold the tail within 5 %. Each
* sweep starts at the operating level and steps outward 5 mV at a time, because a fresh operating
* point at each level does not converge at every corner.
save @n.xcopies.xm9.nsg13_lv_nmos[ids] v(xdut.vtg)
save v(closure) v(gates) v(inp)

* downward
dc vcm_shift 0 -0.05 -0.005
let points = length(v(inp))
if points ne 11
  echo "error: the input common-mode sweep stopped after $&points of 11 points"
  quit 1
end
let sweep_error = vecmax(v(closure))
if sweep_error gt 1e-3
  echo "error: a point of the input common-mode sweep is not a DC solution, its loop closures disagree by $&sweep_error V"
  quit 1
end
let tail = 1e6*@n.xcopies.xm9.nsg13_lv_nmos[ids]
let deviation = 100*(tail/tail[0] - 1)
let vtg = v(xdut.vtg)
let tail_0_ua = tail[0]
echo "tail_0_ua = $&tail_0_ua"
let vtg_0_v = vtg[0]
echo "vtg_0_v = $&vtg_0_v"
let tail_m25_ua = tail[5]
echo "tail_m25_ua = $&tail_m25_ua"
let vtg_m25_v = vtg[5]
echo "vtg_m25_v = $&vtg_m25_v"
let tail_m25_pct = deviation[5]
echo "tail_m25_pct = $&tail_m25_pct"
let tail_m50_ua = tail[10]
echo "tail_m50_ua = $&tail_m50_ua"
let vtg_m50_v = vtg[10]
echo "vtg_m50_v = $&vtg_m50_v"
let tail_m50_pct = deviation[10]
echo "tail_m50_pct = $&tail_m50_pct"

* upward
dc vcm_shift 0 0.05 0.005
let points = length(v(inp))
if points ne 11
  echo "error: the input common-mode sweep stopped after $&points of 11 points"
  quit 1
end
let sweep_error = vecmax(v(closure))
if sweep_error gt 1e-3
  echo "error: a point of the input common-mode sweep is not a DC solution, its loop closures disagree by $&sweep_error V"
  quit 1
end
let tail = 1e6*@n.xcopies.xm9.nsg13_lv_nmos[ids]
let deviation = 100*(tail/tail[0] - 1)
let vtg = v(xdut.vtg)
let tail_p25_ua = tail[5]
echo "tail_p25_ua = $&tail_p25_ua"
let vtg_p25_v = vtg[5]
echo "vtg_p25_v = $&vtg_p25_v"
let tail_p25_pct = deviation[5]
echo "tail_p25_pct = $&tail_p25_pct"
let tail_p50_ua = tail[10]
echo "tail_p50_ua = $&tail_p50_ua"
let vtg_p50_v = vtg[10]
echo "vtg_p50_v = $&vtg_p50_v"
let tail_p50_pct = deviation[10]
echo "tail_p50_pct = $&tail_p50_pct"
.endc
.end
