* ac: open-loop gain, unity-gain frequency and phase margin with the stage load
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 code_step=0 level=0 insert=0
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

* homotopy
* The supplies come up from zero along vpath, every point a DC solution, and the DC figures are
* read at its end. A fallback state of ngspice would break the closures, so that fails too.
dc vpath 0 100 1
set path_plot = $curplot
let end = length(v(outp)) - 1
let closure_error = vecmax(abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)))
if closure_error gt 1e-3
  echo "error: a point of the homotopy is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = (v(ph2)[end] gt 0.9*v(vddd)[end]) and (v(ph2_n)[end] lt 0.1*v(vddd)[end]) and (v(ph1)[end] lt 0.1*v(vddd)[end]) and (v(ph1_n)[end] gt 0.9*v(vddd)[end]) and (v(ph1e)[end] lt 0.1*v(vddd)[end]) and (v(ph1e_n)[end] gt 0.9*v(vddd)[end])
if gates_ok eq 0
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
let outp_path = v(outp)[end]
let outn_path = v(outn)[end]
let out_cm = (v(outp)[end] + v(outn)[end])/2
let out_diff = 1000*(v(outp)[end] - v(outn)[end])
echo "out_cm_v = $&out_cm"
echo "out_diff_mv = $&out_diff"

* second start
* ngspice's own operating point, by gmin and source stepping from nothing, must land on the same
* solution: a difference means a second operating point.
op
let closure_error = abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn))
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let start_error = 1e6*(abs(v(outp) - {$path_plot}.outp_path) + abs(v(outn) - {$path_plot}.outn_path))
echo "op_agreement_uv = $&start_error"
if start_error gt 10
  echo "error: the operating point differs from the homotopy's by $&start_error uV"
  quit 1
end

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
let supply_ua = -1e6*i(edda)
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
* Both inputs are moved from vcmi in 25 mV steps, each sweep by continuation from the operating
* level, and the replica loop should hold the tail.
foreach step 0.025 -0.025
  let shift_end = 2*$step
  dc vcm_shift 0 $&shift_end $step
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
  if $step gt 0
    set side = p
  else
    set side = m
  end
  let tail_25 = tail[1]
  let tail_50 = tail[2]
  let vtg_25 = vtg[1]
  let vtg_50 = vtg[2]
  echo "tail_{$side}25_ua = $&tail_25"
  echo "tail_{$side}50_ua = $&tail_50"
  echo "vtg_{$side}25_v = $&vtg_25"
  echo "vtg_{$side}50_v = $&vtg_50"
end
.endc
.end
