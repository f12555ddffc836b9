# Static operating point does not converge at ss_cold

**Seen.** At ss_cold (1.08 V, -20 C) the operating point of the static fixture failed: dynamic and
true gmin stepping, source stepping and the transient operating point all gave up, so the ac,
swing and cmrr benches printed nothing. The same decks converge at tt, ss_hot, ff_cold and ff_hot.
The swing bench then failed a second way: with its tolerances tightened to reltol 1e-5 and
vntol 1e-9, the first point of its DC sweep did not converge even after the operating point had.

**Cause.** Nodes held only by off-transistor leakage (switch and bootstrap internals, capacitor
plates between off switches) are nearly floating at -20 C, where the leakage is smallest, and the
high-gain loops closed through the 1 GH inductors make the Jacobian ill-conditioned from a cold
start. Tight tolerances leave Newton no slack on those nodes.

**Fix.** The static and clocked fixtures and the loops bench set `.option rshunt=1e10`: 10 GOhm
from every node to ground, under 0.15 nA at any node, far below every bias current. 1 TOhm was
tried first and was not enough for one mismatch sample of trim_hold at ss_cold (code 38), which
converges with 100 GOhm and with 10 GOhm, to offsets that agree within 0.5 uV. The swing sweep
runs at default tolerances; at tt its swing is 1.42337 Vpp against 1.4233 Vpp with the tight ones
(signoff sim, swing bench, tt, schematic), and at ss_cold it gives 1.1936 Vpp.
