# Operating points by a supply ramp

This is the third recorded attempt on the static operating points, after the notes "Operating
points without a guess" and "Operating points without the node shunt". In the sign-off run at
23ec519, 15 of 40 trim_hold runs, tt sample 4 of trim and 2 of 40 cmrr samples found no operating
point by any ngspice method. The shunt stays at 10 GOhm throughout.

## The fix

The trim decks no longer solve the operating point at full supply from nothing. trim_op ramps Vdda
from zero to its full value in 200 steps (6 mV at 1.2 V) with a .dc sweep, so each point starts from
the one before, and reads the offset at the last point. It fails unless all 201 points are there,
ending at the full supply, with the closures within 1 mV at every point and the gates at their
levels.

Three changes to the static fixture make that path smooth. Every level but the reference current
(vddd, vcm, ph2 and the trim bits) now follows vdda and is exact at full supply, so the first point
is all zero and converges at once. With vcm fixed at 0.6 V, the CMFB hold drove vlg to -1.45 V at
low supply and the ramp needed fresh solves on the way. The servo's hold nodes h and hr, which
float in the amplify phase, are held at vss through 1 GH, where a settled servo samples them. Left
to leakage they moved with the supply, and the servo amplifier, open loop at DC because the fixture
holds the reservoir, followed them to a fold near 1.1 V on ff_cold sample 2. The hold of the
reservoir has its gain scaled by (vdda / full supply)^4, so it is unchanged at full supply and weak
on the way up. At full gain it folded at 42 mV and 146 mV at ss_cold (samples 1 and 2), probably
where the output common mode does not yet follow the reservoir the right way.

ngspice's own source stepping scales these levels as it did before, so the decks that still call
`op` (ac, cmrr, insert, swing) see the same homotopy. The closure check includes the two new
inductors.

## What was tried on the way

Every run is `signoff sim` on the extracted core with the other blocks as schematics, or ngspice by
hand on decks copied from those runs. The set of failing runs moves with any change to the fixture,
even one that only adds output nodes: with the closure and gate checks moved into B sources,
trim_hold at ff_cold failed at samples 5 and 8, where the sign-off run had failed at 2, 3, 5, 6 and 8.

Clamp diodes on the reference pin (1 fA leakage at the operating point) came first, because the
failing logs show NaN at ibias first. trim_hold at ff_cold still failed 2 of 8 runs, now samples 3
and 6, while cmrr at ss_cold passed all 8. Every node is NaN in those logs and ibias is only the
first one listed, so the diodes were dropped.

The ramp with 50 steps stopped at 1.104 V on ff_cold sample 2 (code 31). With 200 steps that code
passed, but code 26 stopped at 1.104 V again, and so did a sweep from 1.08 V in 0.6 mV steps. The
nodes that bend most there are in the servo: g, the output of its amplifier, then hr and h. Holding
h and hr made the eight decks that had failed so far converge with no fresh solve, by the ramp and
by a plain `op`. Without that hold, but with the other two changes, trim_hold converged in 38 of 40
runs: the trim-condition deck of sample 2 (code 0, the same deck at ff_cold and ff_hot) stopped at
1.11 V.

ngspice's source stepping alone (`optran 0 0 1`) with the tracking levels failed on two of six
failing decks, and on a third returned an offset of 1.905 mV where every other method gave
1.467 mV. It is not used.

The offsets of the ramp agree with those of a ramp of 50 steps within 50 uV, about the tolerance of
reltol 1e-4 at 0.6 V, and, where the old fixture converged at all, with its plain `op` (1.467 mV on
ff_cold sample 3, code 31).

## Results

These runs are `signoff sim` with `-j 2` on the fixture and decks as committed (the swing run after
its save list was fixed):

| bench | corners and samples | converged | figures | CPU |
|---|---|---|---|---|
| trim_hold | 5 corners x 8 | 40 of 40 | offset_held -0.83 to +0.65 mV, trim range 13.43 mV or more each way | 1113 s, longest run 43 s |
| trim | tt x 8 | 8 of 8 | offset_trimmed -0.220 to +0.167 mV, offset_raw -2.52 to +3.34 mV | 142 s |
| cmrr | 5 corners x 8 | 40 of 40 | cmrr 43.2 dB (ss_cold sample 6), the other 39 from 62.2 to 97.2 dB, cmrr_dc 62.3 to 101.5 dB (10 under 70) | 325 s |
| ac | 5 corners | 5 of 5 | every row met, second_operating_point 0.06 to 0.09 uV | 91 s |
| insert | 5 corners | 5 of 5 | +4.9995 to +4.9998 mV and -4.9998 to -4.9995 mV | 38 s |
| swing | ss_cold | 1 of 1 | 1.3947 Vpp | |

In the sign-off run at 23ec519, trim_hold took 2806 s with its longest run at 151 s. The loops
bench has its own fixture, which this does not change, and was not run.

Of the 322 ngspice runs of trim_hold, 12 took a fresh solve part of the way up, all in the ss_cold
hold condition, and in 4 of them only source stepping found that point (near 0.3 V) after both gmin
steppings failed. That is the weakest part of the solve now.

The hold of h and hr moved one figure. cmrr at 1 MHz at ss_cold sample 6 is 43.2 dB with it and
82.9 dB without it, with the core's operating point unchanged to the microvolt and cmrr at DC at
90.4 dB both ways. The servo amplifier's output g moved by 3.4 mV. A settled servo holds h and hr
near vss, so the held state should be the closer one, but we have not found how g sets the
common-mode rejection at 1 MHz, and the row stays open until we do.

## The servo amplifier's output

With the reservoir held, the servo amplifier has no feedback at DC, so its output g sits wherever
the levels of h and hr and the sample's mismatch put it. Its small-signal gain, and with it how much
of the common-mode signal it passes on to vbl at 1 MHz, then varies from sample to sample. With h
and hr both at vss and the servo's later weak-inversion pair, cmrr at 1 MHz fell to 54.6 dB at
ss_cold sample 6 and 51.3 dB at ss_hot sample 8 (signoff sim, cmrr bench, 8 samples each). The
fixture now holds hr at vss and h through 1 GH at the level that puts g at the mirror diode's
V_GS, where the settled servo keeps it. With that hold, all 8 samples at ss_cold give 62.7 dB or
more and all 8 at ss_hot 62.2 dB or more, the ac bench converges at ss_cold, and trim_hold at
ff_cold converges in 8 of 8 runs (same runs). The sign-off run gives the figures at every corner.
