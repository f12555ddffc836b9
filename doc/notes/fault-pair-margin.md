# Planted fault for the pair margin crashed instead of failing

The planted fault that stands for the pair_margin row used to move the gate of the vpc follower
(XMCF in gs_bias) from vcs, the shifter diode, to vcg, the M1 finger's diode. vpc then sits at the
tail replica's level and M1 is driven well into triode. In the sign-off run at 23ec519 the ac
bench's operating point did not converge at 3 of the 5 corners under that patch, so the fault
check saw crashes there. A crash is not a catch, because it says nothing about the row.

The fault is now a sizing slip in the same generator: the shifter diode XMCS is drawn 1.6 um wide
instead of 0.8 um. It runs at half the density it is sized for, its V_GS comes closer to that of
the follower, and vpc drops. Only a reference level moves, and the operating point converges as
before.

We ran the ac bench with `signoff sim` on a copy of the tree with the patch applied, and on an
unpatched copy, at each corner that the fault check runs (extracted core, every other block as
schematic). Every patched run converged, returned to the same point from the second start, and
printed every figure:

| corner | pair margin without the fault | with the fault | op_agreement_uv with the fault |
|---|---|---|---|
| tt | 58.5 mV | -4.6 mV | 1.1e-05 |
| ss_cold | 58.6 mV | -1.7 mV | 0.070 |
| ss_hot | 51.6 mV | -20.3 mV | 0.090 |
| ff_cold | 61.9 mV | 4.6 mV | 0.057 |
| ff_hot | 55.1 mV | -16.5 mV | 0.077 |

`signoff run signoff/gonfalon_swing.toml --only faults` applied the committed patch to its own copy
and gave the same pair margins, 5 of 5 outside the row (-20.3 to 4.6 mV). Its second half, the
clean run of the whole specification that shows the row passes without the patch, was stopped
unfinished because it is a whole sign-off run. The unpatched runs above give the same figures as
the sign-off run at 23ec519 (51.6 to 61.9 mV), so the row fails only because of the patch. At
ss_cold the fault also pushes tail_hold_low to -6.4 %, probably because the replica amplifier
holds the replica drain at vpc and so moves it down too. Two other slips were tried on
the way at tt only. The shifter's current source at one unit (XMPCS at 10 uA) gave -5.9 mV, as
expected, but it would leave that line's own 20 uA comment wrong. A shifter diode at the minimum
length (0.13 um) raised the margin to 118 mV instead, so it is no fault for this row.
