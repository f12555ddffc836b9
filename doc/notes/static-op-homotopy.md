# Operating points without a guess

The static benches started from an initial guess written from the operating point at tt, and still
failed at some corners and samples (trim at tt sample 4, 9 of 40 trim_hold runs, loops at ff_hot,
insert at ss_cold). Without the guess, ngspice's own methods failed there too: dynamic and true gmin
stepping and then source stepping, which scales every independent source and so also ramped the
10 uA reference from zero, leaving the bias loops with no current at the start of the ramp.

We first tried a homotopy of our own, a .dc sweep of one source that brought the supplies up from
zero and then stepped the trim code. It failed twice over. Below about 60 mV of supply the closures
of the fixture lost convergence at some samples (trim at tt sample 2, vpath = 4.75), and every code
step tripped the sweep's linear predictor, which extrapolates each jump of the trim DAC's nodes into
the next point, so 16 points of one sweep fell back on stepping from nothing and a run took 2.5 min.

The reference current is now a B source, which source stepping does not scale, so ngspice's source
stepping is itself a supply ramp under a steady bias. With no guess at all, every static run tried
so far converges: ac at the five corners, loops at ff_hot, insert at ss_cold and ff_hot, cmrr at
ss_cold over its 8 samples, trim at tt (signoff sim, extracted core). Tolerances of reltol 1e-5 and
vntol 1e-9 made one cmrr sample fail (ss_cold sample 3), so only the decks that read offsets use
reltol 1e-4 and vntol 1e-7. The offset benches read an inserted offset as the change along a .dc
sweep from the operating point, by continuation, which gives 4.9997 mV for 5 mV at ss_cold.

The sign-off run at 23ec519 shows the fix is not complete. Once the output common-mode servo was
added, with its reservoir held in the fixture by a bounded source, the ac bench at ff_hot found no
operating point until that hold's gain was lowered from 3000 to 500, and in the whole run 2 of 40
cmrr samples, tt sample 4 of trim and 15 of 40 trim_hold runs still failed every method, some with
NaN at the supply node. These stay open on the pending list.

The ac bench solves the circuit a second time from a differential output of 100 mV and returns to
the operating point by continuation; the row second_operating_point holds the two within 10 uV
(0.0003 to 3 uV over the five corners). Every static deck still fails on a closure error, so a
transient fallback state can never pass as a solution.
