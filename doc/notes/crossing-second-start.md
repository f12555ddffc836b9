# Two starts disagree at the hot, low-supply crossing with slow passives

The crossings were run again once the servo and the static fixture had changed (make crossings,
doc/crossings.md, at the commit it names). The ac bench at ff, 1.08 V, 105 C with slow passives
now converges at both of its starts, but the second start, solved from a differential output of
100 mV and brought back by continuation, lands 255.9 uV away from the first in the sum of both
outputs (row second_operating_point allows 10 uV). At the same crossing with fast passives the two
starts agree within 0.0065 uV, and at the five sign-off corners within 0.09 uV. The first solution
there has the output common mode at 0.6005 V, the differential output at -0.27 mV and the servo's
reservoir at 0.360 V, all near their values at the sign-off corners.

The ac bench solves at ngspice's default reltol of 1e-3, which at 0.6 V admits a few hundred
microvolts between two converged solutions, so this may be the solver's tolerance rather than a
second operating point. That was not checked. The case stays listed in doc/crossings.md as missed,
and the next run of it should repeat both starts at reltol 1e-4 and compare the solutions node by
node.

The same crossings show the servo's wind-up after the power-on reset (doc/notes/servo-startup-windup.md):
startup_servo_ratio is 1.442 at ss, 1.08 V and -20 C with fast passives and -0.120 at the hot
crossing with fast passives, and 0.806 with slow passives, while the start-up itself takes 1.87 to
1.93 us at all three.

## With smaller summing switches

The ac bench was run again at ff, 1.08 V, 105 C with slow passives (signoff sim on the generated
crossing configuration). With the summing switches at 8 um (the design as built) the two starts
still landed 255.92 uV apart. In a copy with 2 um summing switches (doc/notes/summing-node-injection.md)
they agreed within 1.3e-5 uV at the bench's reltol of 1e-4, and within 3.2e-5 uV in a copy of that
bench at reltol 1e-6, with every other printed figure the same in both copies. The disagreement
therefore follows the summing switches and not the solver's tolerance. Why the 8 um devices make
the solution depend on the start was not probed node by node, and the case stays open in
doc/crossings.md. make crossings was not run again as a whole.
