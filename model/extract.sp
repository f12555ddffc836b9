* model extraction: operating point, open-loop response and incremental gain of the transistor OTA
.include ../ip/gs_analog.sp
.include ../benches/fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include ../benches/fixtures/static.sp
.include ../benches/fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.ncs_p xdut.ncs_n xdut.ncg_p xdut.ncg_n xdut.pcs_p xdut.pcs_n
+ xdut.pcg_p xdut.pcg_n xdut.vtg xdut.xcore.tail core_copies

* load on vcmi for its source resistance
Ivcmi_load vcmi 0 dc 0

.control
optran 1 1 1 1n 2n 0

* supply ramp
set dut = xdut.
.include ../benches/fixtures/supply_ramp.sp

* operating point
option reltol=1e-4 vntol=1e-7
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
let out_diff = v(outp) - v(outn)
let gm_pair = @n.xcopies.xm1.nsg13_lv_nmos[gm]
let cin_pair = @n.xcopies.xm1.nsg13_lv_nmos[cgg]
let tail = @n.xcopies.xm9.nsg13_lv_nmos[ids]
let vcmi_level = v(vcmi)
let ibias_level = v(ibias)
let supply = -i(vdda)
echo "op_out_diff_v = $&out_diff"
echo "op_gm_s = $&gm_pair"
echo "op_cgg_f = $&cin_pair"
echo "op_tail_a = $&tail"
echo "op_vcmi_v = $&vcmi_level"
echo "op_ibias_v = $&ibias_level"
echo "op_idda_a = $&supply"

* open loop
ac dec 20 10 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
wrdata model_open_loop.txt gain_re gain_im

* vcmi source resistance
dc ivcmi_load 0 10u 10u
let vcmi_drop = v(vcmi)[0] - v(vcmi)[1]
echo "dc_vcmi_drop_v = $&vcmi_drop"

* incremental gain over the output, outward from zero
save v(outp) v(outn) v(inp) v(inn) v(closure)
dc vlevel 0 0.8 0.02
let sweep_error = vecmax(v(closure))
if sweep_error gt 1e-3
  echo "error: a point of the output sweep is not a DC solution, its loop closures disagree by $&sweep_error V"
  quit 1
end
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain_db = 20*log10(abs(deriv(vod)/deriv(vid)))
setscale vod
wrdata model_swing.txt gain_db
set appendwrite
dc vlevel -0.02 -0.8 -0.02
let sweep_error = vecmax(v(closure))
if sweep_error gt 1e-3
  echo "error: a point of the output sweep is not a DC solution, its loop closures disagree by $&sweep_error V"
  quit 1
end
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain_db = 20*log10(abs(deriv(vod)/deriv(vid)))
setscale vod
wrdata model_swing.txt gain_db
unset appendwrite

* trim step, eight codes up
* The nodesets still hold the ramp's last point at code 32, close to this one.
alterparam trim_code=40
reset
option reltol=1e-4 vntol=1e-7
op
let out_diff_40 = v(outp) - v(outn)
echo "op_out_diff_40_v = $&out_diff_40"
.endc
.end
