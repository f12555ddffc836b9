* clocks: phase generator through the clock drivers, gaps and widths at the switch gates

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.param vddd=1.2
.include sg13g2_stdcell.spice
.include ../ip/gs_bootstrap_switch.sp
.include ../ip/gs_clock_drivers.sp
.include ../ip/gs_analog.sp
.include ../ip/gonfalon_swing.sp
.include fixtures/stage.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and controls
vclk clk_source 0 pulse(0 {vddd} 2n 50p 50p 1.903n 3.90625n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 10n 0 10.2n {vddd})
rrst rst_source rst_n 1k
vhold hold_source 0 0
rhold hold_source hold 1k

* trim code 32
vtrim_high trim_high 0 {vddd}
rtrim5 trim_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* references and input
vcm vcm_source 0 0.6
rvcm vcm_source vcm 20
ibias 0 ibias 10u
vinp vinp_source 0 0.65
rinp vinp_source vinp 50
vinn vinn_source 0 0.55
rinn vinn_source vinn 50

Xdut vdda vddd 0 sump sumn outp outn vcm vcmi ibias clk rst_n hold
+ trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1_n ph1e ph1e_n ph2 ph2_n gonfalon_swing
Xstage vddd 0 vinp vinn sump sumn outp outn vcm vcmi ph1 ph1_n ph1e ph1e_n ph2 ph2_n stage

.options method=gear reltol=1e-4

.control
set num_threads=1
save vddd ph1 ph1_n ph1e ph1e_n ph2 ph2_n
tran 10p 200n
let supply = v(vddd)[0]
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply
let failed = 0

* two full periods after reset
let gap_ns = 1e3
let high_min_ns = 1e3
let high_max_ns = 0
let lead_min_ns = 1e3
let edge_max_ns = 0
let skew_max_ns = 0
foreach period 0 1
  let start = 20e-9 + $period * 62.5e-9

  * sample to amplify
  let t_ph1_off = -1
  let t_ph1e_off = -1
  let t_ph2_on = -1
  let t_ph1_mid = -1
  let t_ph1e_mid = -1
  meas tran t_ph1_off when v(ph1)=$&low fall=1 td=$&start
  meas tran t_ph1e_off when v(ph1e)=$&low fall=1 td=$&start
  meas tran t_ph2_on when v(ph2)=$&low rise=1 td=$&start
  meas tran t_ph1_mid when v(ph1)=$&mid fall=1 td=$&start
  meas tran t_ph1e_mid when v(ph1e)=$&mid fall=1 td=$&start
  if t_ph1_off < 0 | t_ph1e_off < 0 | t_ph2_on < 0 | t_ph1_mid < 0 | t_ph1e_mid < 0
    let failed = 1
  end
  let gap_ns = min(gap_ns, (t_ph2_on - t_ph1_off) * 1e9)
  let gap_ns = min(gap_ns, (t_ph2_on - t_ph1e_off) * 1e9)
  let lead_min_ns = min(lead_min_ns, (t_ph1_mid - t_ph1e_mid) * 1e9)

  * amplify to sample
  let t_ph2_off = -1
  let t_ph1_on = -1
  let t_ph1e_on = -1
  let t_ph2_rise = -1
  let t_ph2_fall = -1
  meas tran t_ph2_off when v(ph2)=$&low fall=1 td=$&t_ph2_on
  meas tran t_ph1_on when v(ph1)=$&low rise=1 td=$&t_ph2_on
  meas tran t_ph1e_on when v(ph1e)=$&low rise=1 td=$&t_ph2_on
  meas tran t_ph2_rise when v(ph2)=$&mid rise=1 td=$&start
  meas tran t_ph2_fall when v(ph2)=$&mid fall=1 td=$&t_ph2_rise
  if t_ph2_off < 0 | t_ph1_on < 0 | t_ph1e_on < 0 | t_ph2_rise < 0 | t_ph2_fall < 0
    let failed = 1
  end
  let gap_ns = min(gap_ns, (t_ph1_on - t_ph2_off) * 1e9)
  let gap_ns = min(gap_ns, (t_ph1e_on - t_ph2_off) * 1e9)
  let high_min_ns = min(high_min_ns, (t_ph2_fall - t_ph2_rise) * 1e9)
  let high_max_ns = max(high_max_ns, (t_ph2_fall - t_ph2_rise) * 1e9)

  * edges and true-to-complement skew on ph2
  let t_a = -1
  let t_b = -1
  let t_c = -1
  meas tran t_a when v(ph2)=$&low rise=1 td=$&start
  meas tran t_b when v(ph2)=$&high rise=1 td=$&start
  meas tran t_c when v(ph2_n)=$&mid fall=1 td=$&start
  if t_a < 0 | t_b < 0 | t_c < 0
    let failed = 1
  end
  let edge_max_ns = max(edge_max_ns, (t_b - t_a) * 1e9)
  let skew_max_ns = max(skew_max_ns, abs(t_c - t_ph2_rise) * 1e9)
  let t_a = -1
  let t_b = -1
  let t_c = -1
  meas tran t_a when v(ph1)=$&high fall=1 td=$&start
  meas tran t_b when v(ph1)=$&low fall=1 td=$&start
  meas tran t_c when v(ph1_n)=$&mid rise=1 td=$&start
  if t_a < 0 | t_b < 0 | t_c < 0
    let failed = 1
  end
  let edge_max_ns = max(edge_max_ns, (t_b - t_a) * 1e9)
  let skew_max_ns = max(skew_max_ns, abs(t_c - t_ph1_mid) * 1e9)
end

echo gap_ns = $&gap_ns
echo ph2_high_min_ns = $&high_min_ns
echo ph2_high_max_ns = $&high_max_ns
echo ph1e_lead_ns = $&lead_min_ns
echo edge_max_ns = $&edge_max_ns
echo skew_max_ns = $&skew_max_ns
if failed = 1
  echo clocks: a measure did not fire
  quit 1
end
if gap_ns < 2 | lead_min_ns <= 0
  echo clocks: phases overlap or ph1e does not lead ph1
  quit 1
end
quit 0
.endc

.end
