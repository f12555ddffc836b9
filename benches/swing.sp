* swing: incremental gain over the differential output range
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp
.include fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.ncs_p xdut.ncs_n xdut.ncg_p xdut.ncg_n xdut.pcs_p xdut.pcs_n
+ xdut.pcg_p xdut.pcg_n xdut.vtg xdut.xcore.tail core_copies

.control
* A failed operating point stops the run at once instead of falling back on a long transient.
* Default tolerances: tight ones (reltol 1e-5, vntol 1e-9) made the first point of the second
* sweep fail at ss_cold.
optran 1 1 1 1n 2n 0

* supply ramp
set dut = xdut.
.include fixtures/supply_ramp.sp

* operating point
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
save v(outp) v(outn) v(inp) v(inn) v(closure)
save @n.xcopies.xm1.nsg13_lv_nmos[vds] @n.xcopies.xm1.nsg13_lv_nmos[vdss]
save @n.xcopies.xm2.nsg13_lv_nmos[vds] @n.xcopies.xm2.nsg13_lv_nmos[vdss]
save @n.xcopies.xm3.nsg13_lv_nmos[vds] @n.xcopies.xm3.nsg13_lv_nmos[vdss]
save @n.xcopies.xm4.nsg13_lv_nmos[vds] @n.xcopies.xm4.nsg13_lv_nmos[vdss]
dc vlevel 0 1.1 0.01
let sweep_error = vecmax(v(closure))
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

* margins at the 1.0 Vpp point (vlevel = 0.5 V), where outp sits at its lowest
if length(vod) lt 51
  echo "error: the sweep ended before its 1.0 Vpp point"
  quit 1
end
let out_low = v(outp)[50]
let m2 = 1000*(@n.xcopies.xm2.nsg13_lv_nmos[vds][50] - @n.xcopies.xm2.nsg13_lv_nmos[vdss][50])
let m4 = 1000*(@n.xcopies.xm4.nsg13_lv_nmos[vds][50] - @n.xcopies.xm4.nsg13_lv_nmos[vdss][50])
echo "outp_low_v = $&out_low"
echo "xm2_margin_low_mv = $&m2"
echo "xm4_margin_low_mv = $&m4"
set appendwrite
dc vlevel -0.01 -1.1 -0.01
let sweep_error = vecmax(v(closure))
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

* margins at the other 1.0 Vpp point (vlevel = -0.5 V), where outn sits at its lowest
if length(vod) lt 50
  echo "error: the sweep ended before its 1.0 Vpp point"
  quit 1
end
let out_low = v(outn)[49]
let m1 = 1000*(@n.xcopies.xm1.nsg13_lv_nmos[vds][49] - @n.xcopies.xm1.nsg13_lv_nmos[vdss][49])
let m3 = 1000*(@n.xcopies.xm3.nsg13_lv_nmos[vds][49] - @n.xcopies.xm3.nsg13_lv_nmos[vdss][49])
echo "outn_low_v = $&out_low"
echo "xm1_margin_low_mv = $&m1"
echo "xm3_margin_low_mv = $&m3"
.endc
.end
