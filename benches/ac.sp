* ac: open-loop gain, unity-gain frequency and phase margin with the stage load
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp
.include fixtures/core_copies.sp

xcopies vdda inp inn outp outn xdut.ncs_p xdut.ncs_n xdut.ncg_p xdut.ncg_n xdut.pcs_p xdut.pcs_n
+ xdut.pcg_p xdut.pcg_n xdut.vtg xdut.xcore.tail core_copies

.control
* A failed operating point stops the run at once instead of falling back on a long transient.
optran 1 1 1 1n 2n 0
set dut = xdut.

* second start
* The circuit is brought up with a differential output of 100 mV, by a ramp and a solve of its own,
* and returned to level 0 by continuation. It must land on the operating point below, because a
* difference means a second operating point.
alterparam level = 0.1
reset
.include fixtures/supply_ramp.sp
option reltol=1e-4 vntol=1e-7
dc vlevel 0.1 0 -0.02
let back_points = length(v(outp))
let closure_error = vecmax(v(closure))
if back_points ne 6
  echo "error: the return sweep stopped after $&back_points of 6 points"
  quit 1
end
if closure_error gt 1e-3
  echo "error: a point of the return sweep is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let outp_back = v(outp)[5]
let outn_back = v(outn)[5]
set back_plot = $curplot

* operating point at level 0
alterparam level = 0
reset
.include fixtures/supply_ramp.sp
* Tighter tolerances, so that two solutions of one circuit agree to well under 10 uV.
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

* vdda current by block
* Every device of a block with a terminal other than its bulk on vdda, each read as its ids,
* which the kit's model gives as positive for both types when on. XRPL in gs_bias is read as
* XMNPL, the only path from vpl to vss. Where a power-down switch feeds a group of PMOS sources
* (xms_p in both boost amplifiers), the switch is read for the group. The power-down clamps and
* kicks are off here, and are read so that a leaky one shows. The reference's output device
* belongs to the fixture, and the extracted core's devices have no known names, so the core is
* what is left. M7 and M8 are the core's only devices on vdda, so it must match the tail current
* plus what the trim DAC's sinks draw from ncs_p and ncs_n.
let supply_bias_ua = 0
foreach device xmpd xmpcm xmpcs xmpcd xmcpm
  let supply_bias_ua = supply_bias_ua + 1e6*@n.xdut.xbias.{$device}.nsg13_lv_pmos[ids]
end
foreach device xmcf xmnpl
  let supply_bias_ua = supply_bias_ua + 1e6*@n.xdut.xbias.{$device}.nsg13_lv_nmos[ids]
end
let supply_boost_n_ua = 0
foreach device xms_p xmp_bp xmc_p xmc_n
  let supply_boost_n_ua = supply_boost_n_ua + 1e6*@n.xdut.xboostn.{$device}.nsg13_lv_pmos[ids]
end
foreach device xmn_ref xmk_bn
  let supply_boost_n_ua = supply_boost_n_ua + 1e6*@n.xdut.xboostn.{$device}.nsg13_lv_nmos[ids]
end
let supply_boost_p_ua = 0
foreach device xmp_ib xmp_bn xmp_bc xmp_tail xms_p xmc_ib
  let supply_boost_p_ua = supply_boost_p_ua + 1e6*@n.xdut.xboostp.{$device}.nsg13_lv_pmos[ids]
end
let supply_servo_ua = 0
foreach device xm7b xmpbias xmpt xmpi xmcb
  let supply_servo_ua = supply_servo_ua + 1e6*@n.xdut.xservo.{$device}.nsg13_lv_pmos[ids]
end
let supply_replica_ua = 0
foreach device xmpa xmpk xmpo xmpq xmpt xmtail xmpx xmpy xmcib xmcibc
  let supply_replica_ua = supply_replica_ua + 1e6*@n.xdut.xreplica.{$device}.nsg13_lv_pmos[ids]
end
let supply_reference_ua = 1e6*@n.xreference.xmout.nsg13_lv_pmos[ids]
let supply_blocks_ua = supply_bias_ua + supply_boost_n_ua + supply_boost_p_ua + supply_servo_ua + supply_replica_ua
let supply_core_ua = supply_ua - supply_reference_ua - supply_blocks_ua
let trim_sink_ua = 0
foreach device xms0 xms1 xms2 xms3 xms4 xms5
  let trim_sink_ua = trim_sink_ua + 1e6*@n.xdut.xtrim.{$device}.nsg13_lv_nmos[ids]
end
let core_tail_error_pct = 100*(supply_core_ua/(tail_ua + trim_sink_ua) - 1)
echo "supply_reference_ua = $&supply_reference_ua"
echo "supply_bias_ua = $&supply_bias_ua"
echo "supply_boost_n_ua = $&supply_boost_n_ua"
echo "supply_boost_p_ua = $&supply_boost_p_ua"
echo "supply_servo_ua = $&supply_servo_ua"
echo "supply_replica_ua = $&supply_replica_ua"
echo "supply_core_ua = $&supply_core_ua"
echo "trim_sink_ua = $&trim_sink_ua"
echo "core_tail_error_pct = $&core_tail_error_pct"
* A device missing from the lists above shows here, because the smallest one carries 0.6 uA, 0.1 %
* of the core's current.
set supply_ok = 0
if abs(core_tail_error_pct) le 0.05
  set supply_ok = 1
end
if $supply_ok eq 0
  echo "error: the vdda current by block is off the core's by $&core_tail_error_pct %"
  quit 1
end

* agreement of the two starts
let start_error = 1e6*(abs(v(outp) - {$back_plot}.outp_back) + abs(v(outn) - {$back_plot}.outn_back))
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
