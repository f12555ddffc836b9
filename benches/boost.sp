* gonfalon-swing gain-boost amplifiers in regulated-cascode rigs

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../ip/gs_boost_n.sp
.include ../ip/gs_boost_p.sp

.param supply=1.2
.temp 27
.option num_threads=1 method=gear reltol=1e-4

* supplies and references
Vsupply vdda 0 {supply}
Vground vss 0 0
Vpl vpl 0 {supply-0.08}
Vpc vpc 0 0.2

* upper half of the core with gs_boost_n
.subckt rig_n vdda vss vpl amp_vdda pcs_p pcs_n sense_p sense_n pcg_p pcg_n drive_p drive_n outp outn
XM7 pcs_p vlg_left vdda vdda sg13_lv_pmos w=48u l=0.3u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u   ; as in gs_core
XM8 pcs_n vlg_right vdda vdda sg13_lv_pmos w=48u l=0.3u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u   ; as in gs_core
XM5 outn pcg_p pcs_p vdda sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   ; as in gs_core
XM6 outp pcg_n pcs_n vdda sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   ; as in gs_core
Xamp amp_vdda vss sense_p sense_n vpl drive_p drive_n ib vss amp_vdda gs_boost_n
Iib ib vss 10u

Ibranch_left outn vss 300u
Ibranch_right outp vss 300u
Cload_left outn vss 1.6p
Cload_right outp vss 1.6p

* The outputs are held at 0.6 V through 1 TH, which is open from 10 Hz up, and each load gate is
* servoed at DC until its hold carries no current, so that the branch runs at exactly 300 uA.
* The servo may take vlg below ground if M7 cannot pass 300 uA at 80 mV, so rig_n_vlg is printed.
Lhold_left outn hold_left 1T
Vhold_left hold_left vss 0.6
Lhold_right outp hold_right 1T
Vhold_right hold_right vss 0.6
Bservo_left vlg_left vss v=0.3+0.9*tanh(1e7*i(Vhold_left))
Bservo_right vlg_right vss v=0.3+0.9*tanh(1e7*i(Vhold_right))
.ends rig_n

* lower half of the core with gs_boost_p
.subckt rig_p vdda vss vpc amp_vdda ncs_p ncs_n sense_p sense_n ncg_p ncg_n drive_p drive_n outp outn
XM3 outn ncg_p ncs_p vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; provisional gs_core cascode
XM4 outp ncg_n ncs_n vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; provisional gs_core cascode
XM1 ncs_p vin_left tail vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; stand-in input device, just saturated at 0.3 mA
XM2 ncs_n vin_right tail vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; stand-in input device, just saturated at 0.3 mA
Vtail tail vss 30m
Xamp amp_vdda vss sense_p sense_n vpc drive_p drive_n ib vss amp_vdda gs_boost_p
Iib ib vss 10u

Ibranch_left vdda outn 300u
Ibranch_right vdda outp 300u
Cload_left outn vss 1.6p
Cload_right outp vss 1.6p

* outputs held at DC, input gates servoed as in rig_n
Lhold_left outn hold_left 1T
Vhold_left hold_left vss 0.6
Lhold_right outp hold_right 1T
Vhold_right hold_right vss 0.6
Bservo_left vin_left vss v=0.6+0.6*tanh(1e7*i(Vhold_left))
Bservo_right vin_right vss v=0.6+0.6*tanh(1e7*i(Vhold_right))
.ends rig_p

* gs_boost_n, differential injection at the amp inputs
Vamp_n amp_n_vdda 0 {supply}
Xn_dm vdda vss vpl amp_n_vdda nd_pcs_p nd_pcs_n nd_in_p nd_in_n nd_pcg_p nd_pcg_n nd_pcg_p nd_pcg_n nd_out_p nd_out_n rig_n
Vinj_nd_p nd_pcs_p nd_in_p dc 0 ac 0.5
Vinj_nd_n nd_pcs_n nd_in_n dc 0 ac 0.5 180

* gs_boost_n, common-mode injection
Xn_cm vdda vss vpl vdda nc_pcs_p nc_pcs_n nc_in_p nc_in_n nc_pcg_p nc_pcg_n nc_pcg_p nc_pcg_n nc_out_p nc_out_n rig_n
Vinj_nc_p nc_pcs_p nc_in_p dc 0 ac 1
Vinj_nc_n nc_pcs_n nc_in_n dc 0 ac 1

* gs_boost_n, output resistance with the loop closed and with the gates held
Xn_on vdda vss vpl vdda no_pcs_p no_pcs_n no_pcs_p no_pcs_n no_pcg_p no_pcg_n no_pcg_p no_pcg_n no_out_p no_out_n rig_n
Iout_no_p vss no_out_p dc 0 ac 0.5
Iout_no_n vss no_out_n dc 0 ac 0.5 180
Xn_off vdda vss vpl vdda nf_pcs_p nf_pcs_n nf_pcs_p nf_pcs_n nf_pcg_p nf_pcg_n nf_drv_p nf_drv_n nf_out_p nf_out_n rig_n
Lbreak_nf_p nf_drv_p nf_pcg_p 1T
Lbreak_nf_n nf_drv_n nf_pcg_n 1T
Cbreak_nf_p nf_pcg_p vss 1
Cbreak_nf_n nf_pcg_n vss 1
Iout_nf_p vss nf_out_p dc 0 ac 0.5
Iout_nf_n vss nf_out_n dc 0 ac 0.5 180

* gs_boost_p, the same four rigs
Vamp_p amp_p_vdda 0 {supply}
Xp_dm vdda vss vpc amp_p_vdda pd_ncs_p pd_ncs_n pd_in_p pd_in_n pd_ncg_p pd_ncg_n pd_ncg_p pd_ncg_n pd_out_p pd_out_n rig_p
Vinj_pd_p pd_ncs_p pd_in_p dc 0 ac 0.5
Vinj_pd_n pd_ncs_n pd_in_n dc 0 ac 0.5 180
Xp_cm vdda vss vpc vdda pc_ncs_p pc_ncs_n pc_in_p pc_in_n pc_ncg_p pc_ncg_n pc_ncg_p pc_ncg_n pc_out_p pc_out_n rig_p
Vinj_pc_p pc_ncs_p pc_in_p dc 0 ac 1
Vinj_pc_n pc_ncs_n pc_in_n dc 0 ac 1
Xp_on vdda vss vpc vdda po_ncs_p po_ncs_n po_ncs_p po_ncs_n po_ncg_p po_ncg_n po_ncg_p po_ncg_n po_out_p po_out_n rig_p
Iout_po_p vss po_out_p dc 0 ac 0.5
Iout_po_n vss po_out_n dc 0 ac 0.5 180
Xp_off vdda vss vpc vdda pf_ncs_p pf_ncs_n pf_ncs_p pf_ncs_n pf_ncg_p pf_ncg_n pf_drv_p pf_drv_n pf_out_p pf_out_n rig_p
Lbreak_pf_p pf_drv_p pf_ncg_p 1T
Lbreak_pf_n pf_drv_n pf_ncg_n 1T
Cbreak_pf_p pf_ncg_p vss 1
Cbreak_pf_n pf_ncg_n vss 1
Iout_pf_p vss pf_out_p dc 0 ac 0.5
Iout_pf_n vss pf_out_n dc 0 ac 0.5 180

.control
set width=200
let missing = 0

* operating point
op
let boost_n_current_ua = -i(vamp_n)*1e6
let boost_p_current_ua = -i(vamp_p)*1e6
let boost_n_in_cm = (v(nd_in_p)+v(nd_in_n))/2
let boost_n_out_cm = (v(nd_pcg_p)+v(nd_pcg_n))/2
let boost_p_in_cm = (v(pd_in_p)+v(pd_in_n))/2
let boost_p_out_cm = (v(pd_ncg_p)+v(pd_ncg_n))/2
let rig_n_vlg = v(xn_dm.vlg_left)
let rig_p_vin = v(xp_dm.vin_left)
echo "rig_n_vlg = $&rig_n_vlg"
echo "rig_p_vin = $&rig_p_vin"
echo "boost_n_current_ua = $&boost_n_current_ua"
echo "boost_p_current_ua = $&boost_p_current_ua"
echo "boost_n_in_cm = $&boost_n_in_cm"
echo "boost_n_out_cm = $&boost_n_out_cm"
echo "boost_p_in_cm = $&boost_p_in_cm"
echo "boost_p_out_cm = $&boost_p_out_cm"

* saturation margin V_DS - V_DSsat of every amp device
let boost_n_margin_mv = 1e9
foreach dev xmn_bn xmn_bc xmn_bp xmn_ip xmn_in xmn_ref xmn_tail xmn_cp xmn_cn xmn_sp xmn_sn
  let m = @n.xn_dm.xamp.{$dev}.nsg13_lv_nmos[vsat]*1000
  echo "margin_mv gs_boost_n $dev = $&m"
  if m < boost_n_margin_mv
    let boost_n_margin_mv = m
  end
end
foreach dev xmp_ib xmp_bn xmp_bc xmp_bp xmp_fp xmp_fn xmp_cp xmp_cn
  let m = @n.xn_dm.xamp.{$dev}.nsg13_lv_pmos[vsat]*1000
  echo "margin_mv gs_boost_n $dev = $&m"
  if m < boost_n_margin_mv
    let boost_n_margin_mv = m
  end
end
let boost_p_margin_mv = 1e9
foreach dev xmn_bn xmn_bc xmn_bl xmn_fp xmn_fn xmn_cp xmn_cn
  let m = @n.xp_dm.xamp.{$dev}.nsg13_lv_nmos[vsat]*1000
  echo "margin_mv gs_boost_p $dev = $&m"
  if m < boost_p_margin_mv
    let boost_p_margin_mv = m
  end
end
foreach dev xmp_ib xmp_bn xmp_bc xmp_bl xmp_ip xmp_in xmp_ref xmp_tail xmp_lp xmp_ln
  let m = @n.xp_dm.xamp.{$dev}.nsg13_lv_pmos[vsat]*1000
  echo "margin_mv gs_boost_p $dev = $&m"
  if m < boost_p_margin_mv
    let boost_p_margin_mv = m
  end
end
echo "boost_n_margin_mv = $&boost_n_margin_mv"
echo "boost_p_margin_mv = $&boost_p_margin_mv"

* small signal
ac dec 40 10 20G
let n_gain = db((v(nd_pcg_p)-v(nd_pcg_n))/(v(nd_in_p)-v(nd_in_n)))
let n_dm_db = db(-(v(nd_pcs_p)-v(nd_pcs_n))/(v(nd_in_p)-v(nd_in_n)))
let n_dm_ph = 180/pi*cph(-(v(nd_pcs_p)-v(nd_pcs_n))/(v(nd_in_p)-v(nd_in_n)))
let n_cm_db = db(-v(nc_pcs_p)/v(nc_in_p))
let n_cm_ph = 180/pi*cph(-v(nc_pcs_p)/v(nc_in_p))
let n_rout_on = mag(v(no_out_p))
let n_rout_off = mag(v(nf_out_p))
let p_gain = db((v(pd_ncg_p)-v(pd_ncg_n))/(v(pd_in_p)-v(pd_in_n)))
let p_dm_db = db(-(v(pd_ncs_p)-v(pd_ncs_n))/(v(pd_in_p)-v(pd_in_n)))
let p_dm_ph = 180/pi*cph(-(v(pd_ncs_p)-v(pd_ncs_n))/(v(pd_in_p)-v(pd_in_n)))
let p_cm_db = db(-v(pc_ncs_p)/v(pc_in_p))
let p_cm_ph = 180/pi*cph(-v(pc_ncs_p)/v(pc_in_p))
let p_rout_on = mag(v(po_out_p))
let p_rout_off = mag(v(pf_out_p))

* each figure starts unset, so that a measure that does not fire is caught
foreach fig boost_n_gain_db boost_n_ugf_hz boost_n_dm_fc boost_n_cm_peak boost_n_ron boost_n_roff boost_p_gain_db boost_p_ugf_hz boost_p_dm_fc boost_p_cm_peak boost_p_ron boost_p_roff
  let $fig = 1e99
end
meas ac boost_n_gain_db find n_gain at=10
meas ac boost_n_ugf_hz when n_gain=0 fall=last
meas ac boost_n_dm_fc when n_dm_db=0 fall=last
meas ac boost_n_cm_peak max n_cm_db
meas ac boost_n_ron find n_rout_on at=10
meas ac boost_n_roff find n_rout_off at=10
meas ac boost_p_gain_db find p_gain at=10
meas ac boost_p_ugf_hz when p_gain=0 fall=last
meas ac boost_p_dm_fc when p_dm_db=0 fall=last
meas ac boost_p_cm_peak max p_cm_db
meas ac boost_p_ron find p_rout_on at=10
meas ac boost_p_roff find p_rout_off at=10
foreach fig boost_n_gain_db boost_n_ugf_hz boost_n_dm_fc boost_n_cm_peak boost_n_ron boost_n_roff boost_p_gain_db boost_p_ugf_hz boost_p_dm_fc boost_p_cm_peak boost_p_ron boost_p_roff
  if $fig > 1e98
    echo "missing measure $fig"
    let missing = missing + 1
  end
end
if missing > 0
  echo "boost bench FAILED: $&missing measures missing"
  quit 1
end

* phase margins at the last 0 dB crossing of each loop gain
meas ac n_dm_ph_c find n_dm_ph at=$&boost_n_dm_fc
meas ac p_dm_ph_c find p_dm_ph at=$&boost_p_dm_fc
let boost_n_ugf_mhz = boost_n_ugf_hz/1e6
let boost_p_ugf_mhz = boost_p_ugf_hz/1e6
let boost_n_dm_pm_deg = 180 + n_dm_ph_c
let boost_p_dm_pm_deg = 180 + p_dm_ph_c
let boost_n_rout_mohm = boost_n_ron/1e6
let boost_p_rout_mohm = boost_p_ron/1e6
let boost_n_rout_boost_db = db(boost_n_ron/boost_n_roff)
let boost_p_rout_boost_db = db(boost_p_ron/boost_p_roff)
echo "boost_n_gain_db = $&boost_n_gain_db"
echo "boost_n_ugf_mhz = $&boost_n_ugf_mhz"
echo "boost_n_dm_pm_deg = $&boost_n_dm_pm_deg"
echo "boost_n_rout_mohm = $&boost_n_rout_mohm"
echo "boost_n_rout_boost_db = $&boost_n_rout_boost_db"
echo "boost_p_gain_db = $&boost_p_gain_db"
echo "boost_p_ugf_mhz = $&boost_p_ugf_mhz"
echo "boost_p_dm_pm_deg = $&boost_p_dm_pm_deg"
echo "boost_p_rout_mohm = $&boost_p_rout_mohm"
echo "boost_p_rout_boost_db = $&boost_p_rout_boost_db"

* A common-mode loop gain that stays below 0 dB has no margin to measure, so its peak is printed
* in every case and the margin only when the loop crosses unity.
echo "boost_n_cm_loop_peak_db = $&boost_n_cm_peak"
echo "boost_p_cm_loop_peak_db = $&boost_p_cm_peak"
if boost_n_cm_peak > 0
  meas ac boost_n_cm_fc when n_cm_db=0 fall=last
  meas ac n_cm_ph_c find n_cm_ph at=$&boost_n_cm_fc
  let boost_n_cm_pm_deg = 180 + n_cm_ph_c
  echo "boost_n_cm_pm_deg = $&boost_n_cm_pm_deg"
end
if boost_p_cm_peak > 0
  meas ac boost_p_cm_fc when p_cm_db=0 fall=last
  meas ac p_cm_ph_c find p_cm_ph at=$&boost_p_cm_fc
  let boost_p_cm_pm_deg = 180 + p_cm_ph_c
  echo "boost_p_cm_pm_deg = $&boost_p_cm_pm_deg"
end
quit 0
.endc

.end
