# Operating points without the node shunt

The static fixture puts 10 GOhm on every node (rshunt). Solved by hand without it, the decks of
four failing cases of the sign-off run at 23ec519 converged: trim_hold ff_cold sample 2 (code 28),
trim_hold ss_hot sample 5, trim tt sample 4 and cmrr ss_cold sample 5 and ss_hot sample 2.

We then removed the shunt from the fixture and ran trim_hold over its 40 runs and cmrr at ss_cold
over 8 samples (signoff sim, extracted core, the rest schematic). It was much worse: 23 of 40
trim_hold runs failed (tt 5, ss_cold 8, ss_hot 7, ff_hot 2, ff_cold 1, among them ff_cold sample 7,
which converged with the shunt), and 2 of 8 cmrr samples at ss_cold. Most failed with NaN at the
node ibias, where the B source of the reference current sits, and ngspice's transient fallback
stopped on a time step too small there. The shunt stays. The NaN at the reference node points at
the B source that keeps the bias steady under source stepping, which is the next thing to replace
(for example by a plain current source with a .dc supply ramp of our own).

The rows offset_held, offset_trimmed, trim_range_low, trim_range_high and cmrr stay open on the
pending list with the figures of the sign-off run. This is the second recorded attempt on these
operating points after the solve without a guess (static-op-homotopy.md).
