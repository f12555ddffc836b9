# Static operating points that did not converge, or converged to the wrong state

At ss_cold the operating point of the static fixture first failed outright: dynamic and true gmin
stepping, source stepping and the transient operating point all gave up, so ac, swing and cmrr
printed nothing. A 1 TOhm shunt on every node (`.option rshunt`) fixed ss_cold, but then one
mismatch sample of trim_hold failed there, and with 10 GOhm the ac bench failed at ff_hot and
trim at tt sample 1. A looser pivot threshold (`pivrel=1e-2`) made some runs spend over 15 minutes
in gmin stepping. The swing bench failed a second way: with its tolerances tightened to reltol 1e-5
and vntol 1e-9, the first point of its DC sweep did not converge even after the operating point had.

Worse, where the three DC methods failed, ngspice fell back on a short transient and returned its
end state as the operating point. With the 1 GH closures still open that state is not a DC
solution: one ac run at ff_hot reported the outputs at 1.30 V and vlg at -0.20 V, while the source
that holds vlg sat at 1.19 V. Nothing in the log marked it.

Two nodes per bench were floating at DC. The boost capacitor of each bootstrapped switch that is on
in ph2 holds only charge, so its voltage was set by leakage and the shunt, and the switch could
read as off. The fixtures now hold those capacitors at their precharge, vddd, through 1 GH.

The static benches now start from an initial guess, written by benches/fixtures/nodeset.py from
the operating point at tt (`make nodeset`), with every node above half the supply given relative
to vdd. Each static deck and the loops bench make the transient fallback last only 2 ns and fail
unless their closures agree within 1 mV, so a fallback state stops the run in seconds instead of
passing as a result. The shunt stays at 10 GOhm, under 0.15 nA at any node. The loops bench runs
without a guess: with one written the same way, its operating point failed even at tt, and
without one it converges at every corner but ff_hot.

With the guess, the runs that had failed converged at once: ac and insert at ff_hot in about a
second each, trim at tt samples 1 and 2, and cmrr at ss_cold sample 7 and ss_hot sample 3
(ngspice by hand on the sign-off run's decks). Some runs still fail, and they are listed as open:
the loops bench at ff_hot, where M1 sits 7 mV into triode, and a few single operating points of
the trim and insert benches, which converge without the guess. The operating point is not
solved robustly yet.

The swing sweep runs at default tolerances. At tt its swing is 1.42337 Vpp against 1.4233 Vpp with
the tight ones (signoff sim, swing bench, tt, schematic), and at ss_cold it gives 1.1936 Vpp.
