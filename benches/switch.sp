* switch: on-resistance and device voltages of gs_bootstrap_switch over the passed level

.param level=0.6 sum_level=0.42

* supplies and phases
vddd vddd 0 {vddd}
von on 0 pulse(0 {vddd} 30n 150p 150p 27.3n 62.5n)
voff on_n 0 pulse({vddd} 0 30n 150p 150p 27.3n 62.5n)

* passed level
* b sits 10 mV above a, so the on-resistance is 10 mV over the current drawn from vb.
va a 0 {level}
vb b 0 {level+0.01}
xswitch vddd 0 a b on on_n gs_bootstrap_switch

* summing switch at vcmi
* The stage's summing switches pass only vcmi, 0.35 V at ff_hot to 0.49 V at ss_cold. One copy
* reads the on-resistance as above, and one opens onto the 1.5 pF of Cs and Cf, whose step when
* it opens gives the charge that the switch leaves on a summing node.
vsum_a sum_a 0 {sum_level}
vsum_b sum_b 0 {sum_level+0.01}
xsum_r vddd 0 sum_a sum_b on on_n gs_bootstrap_switch w_pass=2u
Csum sum_node 0 1.5p
xsum_q vddd 0 sum_a sum_node on on_n gs_bootstrap_switch w_pass=2u

.options method=gear reltol=1e-4

.control
let ron_max = 0
let vgs_min = 10
let vgs_max = 0
let terminal_max = 0
let gate_bulk_max = 0
let failed = 0

foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alterparam level = $level
  reset
  save a b on on_n vddd vb#branch xswitch.gate xswitch.boost_top xswitch.boost_bottom xswitch.top_gate xswitch.guard_upper xswitch.guard_lower
  tran 20p 120n

  let ib = -1
  let vg = -1
  meas tran ib find i(vb) at=118n
  meas tran vg find v(xswitch.gate) at=118n
  if ib = -1
    let failed = 1
  end
  if vg = -1
    let failed = 1
  end
  let ron = 0.01 / abs(ib)
  let vgs = vg - $level
  let millivolts = $level * 1000
  echo ron_{$&millivolts}mv_ohm = $&ron
  if ron > ron_max
    let ron_max = ron
  end
  if vgs < vgs_min
    let vgs_min = vgs
  end
  if vgs > vgs_max
    let vgs_max = vgs
  end

  * gate, drain and source pairs of every device
  let g = v(xswitch.gate)
  let t = v(xswitch.boost_top)
  let bp = v(xswitch.boost_bottom)
  let x = v(xswitch.top_gate)
  let gu = v(xswitch.guard_upper)
  let gl = v(xswitch.guard_lower)
  let worst = vecmax(abs(g - v(a)))
  let worst = max(worst, vecmax(abs(g - v(b))))
  let worst = max(worst, vecmax(abs(v(b) - v(a))))
  let worst = max(worst, vecmax(abs(t - g)))
  let worst = max(worst, vecmax(abs(t - v(vddd))))
  let worst = max(worst, vecmax(abs(g - v(vddd))))
  let worst = max(worst, vecmax(abs(bp - v(on_n))))
  let worst = max(worst, vecmax(abs(bp)))
  let worst = max(worst, vecmax(abs(g - x)))
  let worst = max(worst, vecmax(abs(t - x)))
  let worst = max(worst, vecmax(abs(x - v(vddd))))
  let worst = max(worst, vecmax(abs(bp - g)))
  let worst = max(worst, vecmax(abs(bp - v(a))))
  let worst = max(worst, vecmax(abs(x - v(on))))
  let worst = max(worst, vecmax(abs(v(on) - bp)))
  let worst = max(worst, vecmax(abs(x - bp)))
  let worst = max(worst, vecmax(abs(t - gu)))
  let worst = max(worst, vecmax(abs(g - gu)))
  let worst = max(worst, vecmax(abs(gu - v(vddd))))
  let worst = max(worst, vecmax(abs(v(vddd) - gl)))
  let worst = max(worst, vecmax(abs(gu - gl)))
  let worst = max(worst, vecmax(abs(gl - v(on_n))))
  let worst = max(worst, vecmax(abs(gl)))
  let worst = max(worst, vecmax(abs(gl - v(on))))
  let worst = max(worst, vecmax(abs(v(on) - v(vddd))))
  if worst > terminal_max
    let terminal_max = worst
  end
  let gate_bulk = vecmax(g)
  if gate_bulk > gate_bulk_max
    let gate_bulk_max = gate_bulk
  end
end

echo ron_max_ohm = $&ron_max
echo vgs_min_v = $&vgs_min
echo vgs_max_v = $&vgs_max
echo terminal_max_v = $&terminal_max
echo gate_bulk_max_v = $&gate_bulk_max
* summing switch at the vcmi of ff_hot, tt and ss_cold
* A negative charge lowers the summing node.
foreach sum_level 0.35 0.42 0.49
  alterparam sum_level = $sum_level
  reset
  save sum_node vsum_b#branch
  tran 20p 70n
  let isum = -1
  let before = -1
  let after = -1
  meas tran isum find i(vsum_b) at=56n
  meas tran before find v(sum_node) at=57n
  meas tran after find v(sum_node) at=65n
  if isum = -1
    let failed = 1
  end
  if before = -1
    let failed = 1
  end
  if after = -1
    let failed = 1
  end
  let sum_ron = 0.01 / abs(isum)
  let sum_charge = 1.5e-12 * (after - before) * 1e15
  let millivolts = $sum_level * 1000
  echo sum_ron_{$&millivolts}mv_ohm = $&sum_ron
  echo sum_charge_{$&millivolts}mv_fc = $&sum_charge
end

if failed = 1
  echo switch: a measure did not fire
  quit 1
end
quit 0
.endc

.end
