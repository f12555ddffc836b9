* switch: on-resistance and device voltages of gs_bootstrap_switch over the passed level

.param level=0.6

* supplies and phases
vddd vddd 0 {vddd}
von on 0 pulse(0 {vddd} 30n 150p 150p 27.3n 62.5n)
voff on_n 0 pulse({vddd} 0 30n 150p 150p 27.3n 62.5n)

* passed level
* b sits 10 mV above a, so the on-resistance is 10 mV over the current drawn from vb.
va a 0 {level}
vb b 0 {level+0.01}
xswitch vddd 0 a b on on_n gs_bootstrap_switch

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
if failed = 1
  echo switch: a measure did not fire
  quit 1
end
quit 0
.endc

.end
