* swing: incremental gain over the differential output range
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

* headroom of gs_boost_p, whose outputs (ncg) sit highest at the slow cold corner
* V_DS - V_DSsat of every device of the amplifier, and the smallest of them
let boost_p_margin = 1e9
foreach dev xmn_bn xmn_bc xmn_bl xmn_fp xmn_fn xmn_cp xmn_cn
  let m = 1000*(@n.xdut.xboostp.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xboostp.{$dev}.nsg13_lv_nmos[vdss])
  echo "boost_p_{$dev}_margin_mv = $&m"
  if m lt boost_p_margin
    let boost_p_margin = m
  end
end
foreach dev xmp_ib xmp_bn xmp_bc xmp_bl xmp_ip xmp_in xmp_ref xmp_tail xmp_lp xmp_ln
  let m = 1000*(abs(@n.xdut.xboostp.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xboostp.{$dev}.nsg13_lv_pmos[vdss]))
  echo "boost_p_{$dev}_margin_mv = $&m"
  if m lt boost_p_margin
    let boost_p_margin = m
  end
end
echo "boost_p_margin_mv = $&boost_p_margin"
let ncg_v = (v(xdut.ncg_p) + v(xdut.ncg_n))/2
echo "ncg_v = $&ncg_v"

* level sweeps, outward from zero
* Default tolerances: tightened ones (reltol 1e-5, vntol 1e-9) made the sweep's first point fail to
* converge at ss_cold, and at tt they give the same swing to five digits.
set wr_singlescale
dc vlevel 0 1.1 0.01
let sweep_error = vecmax(abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)) + abs(v(servo_hold) - v(xdut.xservo.reservoir)))
if sweep_error gt 1e-3
  echo "error: a point of the sweep is not a DC solution, its loop closures disagree by $&sweep_error V"
  quit 1
end
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = (v(outp) + v(outn))/2
let gain_db = 20*log10(abs(deriv(vod)/deriv(vid)))
setscale vod
wrdata swing.txt gain_db cm
set appendwrite
dc vlevel -0.01 -1.1 -0.01
let sweep_error = vecmax(abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)) + abs(v(servo_hold) - v(xdut.xservo.reservoir)))
if sweep_error gt 1e-3
  echo "error: a point of the sweep is not a DC solution, its loop closures disagree by $&sweep_error V"
  quit 1
end
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = (v(outp) + v(outn))/2
let gain_db = 20*log10(abs(deriv(vod)/deriv(vid)))
setscale vod
wrdata swing.txt gain_db cm
.endc
.end
