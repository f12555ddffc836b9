# Summing-node common mode set by the summing switches

Once the output common mode settled, the stage bench still measured a summing-node excursion in ph2
of 8.9 mV (ss_cold), 11.8 mV (ss_hot), 11.9 mV (tt), 14.8 mV (ff_cold) and 18.1 mV (ff_hot) from
vcmi (signoff sim, stage bench, schematic with the extracted core). The row input_cm_excursion allows
12.5 mV, half of the 25 mV over which the tail rows hold the tail.

A copy of the stage bench at ff_hot with the summing nodes saved shows where it comes from. The
summing nodes start every amplify phase 15 to 17 mV under vcmi and stay there. The output common
mode moves by only 12 mV in ph2, which reaches the summing nodes as about 1.5 mV through Cf. The
rest is a fixed step when the summing switches open at the end of ph1e. Each bootstrapped switch
puts about 24 fC of channel charge and gate feedthrough on the 1.5 pF of Cs and Cf at ff_hot, and
less at the slow corners, where the threshold is higher. The step is common mode, so it does not
reach the stage's output, but it lowers the input pair's common mode in every amplify phase.

The tail still holds over twice these steps at the fast corners. The ac bench's downward sweep
gives a tail change of -0.19 % at -40 mV at ff_hot and -4.2 % at -30 mV at ff_cold (-11 % at
-35 mV), and -0.43 % at -25 mV at tt (ac bench sweep points printed by a development copy, ff_hot,
ff_cold and tt, schematic with the extracted core). The row input_cm_excursion is not met at ff_cold
and ff_hot and stays on the pending list with these figures. A fix belongs in the stage's switches
(a smaller or compensated summing switch) or in a wider replica range at the cold corners.

## Record of the row

| servo and start of the stage record | input_cm_excursion | run |
|---|---|---|
| integrator alone, reservoir started at 0.45 V | 21.4 to 32.3 mV | sign-off run at 23ec519 |
| proportional path, static start | 8.9 to 18.1 mV | signoff sim, stage bench, five corners |
| proportional path on a weak-inversion pair, static start | 8.7 to 18.05 mV | sign-off run at 6fbdce5 |

The servo work removed the part of the excursion that came from the unsettled output common mode.
What is left at ff_cold and ff_hot is the switches' charge described above, which no servo change
moves.

A dummy device on each summing node was then tried in a copy of the stage fixture: an NMOS of
16 um by 0.13 um with drain and source on the summing node and its gate on ph1e_n, so that it takes
up charge as the summing switch lets it go. The excursion fell from 18.05 to 8.33 mV at ff_hot and
went from 8.7 to 10.7 mV at ss_cold, with stage errors of 0.0090 and 0.029 % FS (signoff sim, stage
bench, extracted core). The sign of the remaining step was not read, so whether 16 um over-corrects
at ss_cold is not known, and about 10 um looks like the balance if it does. It was not built into
the product, because the dummy belongs either in the switch cell, where it also loads the outputs
and the bottom plates, or in the stage that the user draws, and either change needs every clocked
bench run again.

## Smaller summing switches

The summing switches only have to sample, so their budget is the 2 kOhm of a sampling switch and
not the 200 Ohm of the amplify-phase switch that set the cell's 8 um. The pass device of
gs_bootstrap_switch became a parameter (w_pass, 8 um unless given), and the stage's two summing
switches were given smaller widths. Figures from signoff sim, stage bench, with the extracted core:

| summing switch | ff_hot | ff_cold | tt | ss_hot | ss_cold | stage error, worst |
|---|---|---|---|---|---|---|
| 8 um (built) | 18.05 mV | 14.2 mV | 11.7 mV | 11.8 mV | 8.7 mV | 0.026 % FS |
| 4 um | 12.17 mV | | | | | 0.022 % FS (ff_hot) |
| 2 um | 9.61 mV | 9.43 mV | 7.20 mV | 9.59 mV | 8.17 mV | 0.021 % FS (ff_hot) |

The step falls in proportion to the width, about 1.5 mV for each micrometre at ff_hot, and some
6 mV stays that does not come from these switches. With 2 um the sampling time constant in ph1e is
about 1.4 ns (800 Ohm on 1.5 pF with the input switch's 200 Ohm on 1 pF) against a 23 ns ph1e, and
the stage error did not grow.

The 2 um switches then broke static operating points, which include the same stage fixture with
the summing switches off. In the sign-off run at 617d86b (bash .ci/run in a fresh clone) the ac,
insert and model benches at ss_cold, cmrr at ss_hot sample 1 and trim_hold at ss_cold sample 2 gave
no operating point (gmin and source stepping failed, then ngspice's transient fallback stopped on a
time step too small), where the run at 6fbdce5 with 8 um switches converged everywhere. With the
2 um device drawn as one finger instead of four 0.5 um fingers, ac and insert at ss_cold converged
again, but cmrr at ss_hot sample 1 and trim_hold at ss_cold sample 2 still did not (signoff sim).
The static solves here are sensitive to small changes of the circuit, and we could not make them
converge for the smaller switch in the time left, so the summing switches are back at 8 um and the
row input_cm_excursion stays open. This is the third recorded attempt on the row, after the servo
changes and the summing-node dummy. A smaller summing switch is still the fix to build once the
static solve is made robust (for example by a supply ramp of our own in every static deck).

## The 2 um switches with the ramped static solve

Once every static deck solved by a supply ramp of its own (note "One supply ramp for every static
deck"), the 2 um summing switches came back, and the stage bench was run at all five corners with
the power-down circuits in place (signoff sim, stage bench, schematic with the extracted core).
The row is met at every corner.

| corner | input_cm_excursion | stage error | output common mode |
|---|---|---|---|
| tt | 8.33 mV | 0.0026 % FS | 0.5995 V |
| ss_cold | 8.04 mV | 0.0084 % FS | 0.5974 V |
| ss_hot | 9.55 mV | 0.0130 % FS | 0.5956 V |
| ff_cold | 11.31 mV | 0.0098 % FS | 0.6012 V |
| ff_hot | 10.60 mV | 0.0219 % FS | 0.5984 V |

The fast corners sit 1 to 2 mV higher than in the first runs with 2 um (9.43 and 9.61 mV), and
ff_cold keeps only 1.2 mV of margin under the row's 12.5 mV. vcmi at the transient's operating
point was 0.477 V at ss_cold, 0.425 V at tt and 0.354 V at ff_hot, so the switch bench's 0.49 V
for ss_cold sizes the summing switches with a little margin.
