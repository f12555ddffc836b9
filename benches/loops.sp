* loops: phase margins of the CMFB, gain-boost and replica loops by Middlebrook injection
.include fixtures/stage.sp

* A 1 TOhm shunt on every node and a looser pivot threshold let the operating point converge at
* the corners, where gmin and source stepping fail without them. The shunt draws under 2 pA.
.option rshunt=1e12 pivrel=1e-2

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 50

* amplify phase held
Vph1 ph1_in 0 0
Vph1e ph1e_in 0 0
Vph2 ph2_in 0 {vddd}

* trim code 32
Vt5 trim5_source 0 {vddd}
Vt4 trim4_source 0 0
Vt3 trim3_source 0 0
Vt2 trim2_source 0 0
Vt1 trim1_source 0 0
Vt0 trim0_source 0 0
Rt5 trim5_source trim5 1k
Rt4 trim4_source trim4 1k
Rt3 trim3_source trim3 1k
Rt2 trim2_source trim2 1k
Rt1 trim1_source trim1 1k
Rt0 trim0_source trim0 1k

* gs_analog with its loops broken
* This mirrors the blocks and nets of gs_analog, because the injection sources must sit in nets
* between blocks and an IP block may hold no ideal element. Each broken net keeps its name on the
* driving block's side and gets _core on the side of the gs_core gates that read it.
xbias vdda 0 ibias vpc vpl vbl vcmi ib_bn ib_bp ib_ra ib_rc gs_bias
xcore vdda 0 inp inn outp outn ncs_p ncs_n ncg_p_core ncg_n_core pcs_p pcs_n pcg_p_core pcg_n_core
+ vlg_core vtg_core rep gs_core
xboostn vdda 0 pcs_p pcs_n vpl pcg_p pcg_n ib_bn gs_boost_n
xboostp vdda 0 ncs_p ncs_n vpc ncg_p ncg_n ib_bp gs_boost_p
xreplica vdda 0 rep vpc vtg ib_ra ib_rc itrim gs_replica_amp
xtrim vddd 0 ncs_p ncs_n itrim trim0 trim1 trim2 trim3 trim4 trim5 gs_trim_dac
xcmfb vddd 0 outp outn vlg vcm vbl ph1 ph1_n ph2 ph2_n gs_cmfb
xclocks vddd 0 ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n gs_clock_drivers
Cw_inp inp 0 10f
Cw_inn inn 0 10f
Cw_vlg vlg 0 10f
Cw_vtg vtg 0 10f

* injection points
* Each voltage source is 0 V and each current source 0 A at DC, so the loops stay closed in the
* operating point. The current sources inject on the gs_core side.
Vinject_vlg vlg_core vlg dc 0 ac 0
Iinject_vlg 0 vlg_core dc 0 ac 0
Vinject_pcg_p pcg_p_core pcg_p dc 0 ac 0
Iinject_pcg_p 0 pcg_p_core dc 0 ac 0
Vinject_pcg_n pcg_n_core pcg_n dc 0 ac 0
Iinject_pcg_n 0 pcg_n_core dc 0 ac 0
Vinject_ncg_p ncg_p_core ncg_p dc 0 ac 0
Iinject_ncg_p 0 ncg_p_core dc 0 ac 0
Vinject_ncg_n ncg_n_core ncg_n dc 0 ac 0
Iinject_ncg_n 0 ncg_n_core dc 0 ac 0
Vinject_vtg vtg_core vtg dc 0 ac 0
Iinject_vtg 0 vtg_core dc 0 ac 0

* stage load, its summing nodes on dummies held at vcmi
xstage vddd 0 vcm vcm dummy_p dummy_n outp outn vcm vcmi ph1 ph1_n ph1e ph1e_n ph2 ph2_n stage
Ldummy_p dummy_p vcmi 1T
Ldummy_n dummy_n vcmi 1T

* held charge of the switches that are on in ph2, as in the static fixture
Eboost_return_p boost_return_p xstage.xreturn_p.boost_bottom vddd 0 1
Lboost_return_p boost_return_p xstage.xreturn_p.boost_top 1T
Eboost_return_n boost_return_n xstage.xreturn_n.boost_bottom vddd 0 1
Lboost_return_n boost_return_n xstage.xreturn_n.boost_top 1T

* DC loop closures
* As in the static fixture, each output feeds the opposite input with the inputs at vcmi, and the
* CMFB sense capacitors hold vcm - vbl through an inductor on vlg, on the gs_cmfb side. The
* inductors on vlg and on the dummies are 1 TH and not 1 GH, because 1 GH on vlg resonates with
* the sense and refresh capacitors near 8 Hz and puts a notch in the loop gains there.
Eshift_p shift_p outn vol='v(vcmi) - (v(outp) + v(outn))/2'
Lclose_p shift_p inp 1G
Eshift_n shift_n outp vol='v(vcmi) - (v(outp) + v(outn))/2'
Lclose_n shift_n inn 1G
Ecmfb cmfb_hold 0 vol='(v(outp) + v(outn))/2 - (v(vcm) - v(vbl))'
Lcmfb cmfb_hold vlg 1T

* inputs grounded through 1 F
Chold_p inp 0 1
Chold_n inn 0 1

.control
save v(ph1) v(ph1_n) v(ph1e) v(ph1e_n) v(ph2) v(ph2_n) v(vddd) v(outp) v(outn)
save v(vlg) v(vlg_core) v(pcg_p) v(pcg_p_core) v(pcg_n) v(pcg_n_core)
save v(ncg_p) v(ncg_p_core) v(ncg_n) v(ncg_n_core) v(vtg) v(vtg_core)
save i(vinject_vlg) i(vinject_pcg_p) i(vinject_pcg_n) i(vinject_ncg_p) i(vinject_ncg_n) i(vinject_vtg)

op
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
