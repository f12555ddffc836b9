# Model settling at ss_hot: the transistors' slow tail in the held amplify phase

The model bench ran once at each corner (signoff sim, model bench, extracted core with the other
blocks as schematics). The model's 0.1 % settling time came within the row's 15 % at four corners
and missed it at ss_hot, where the model settles faster than the transistors:

| corner | model (ns) | transistors (ns) | error |
|---|---|---|---|
| tt | 12.66 | 11.32 | +11.8 % |
| ss_cold | 12.86 | 12.33 | +4.3 % |
| ss_hot | 18.84 | 22.86 | -17.6 % |
| ff_cold | 9.40 | 8.40 | +11.9 % |
| ff_hot | 14.39 | 13.19 | +9.1 % |

At ss_hot the two waveforms agree within 0.5 mV from 10 to 14 ns after the rise of ph2, when both
are within 1.6 mV of their final values. After that the model keeps falling into the band with the
closed loop's own time constant, while the transistors creep upward with a time constant of 10 ns
at 20 ns, growing to about 20 ns at 40 ns. They are still 0.37 mV short at 20 ns, against a band of
0.25 mV.

A copy of the transistor settle deck at ss_hot that saves the core's nodes shows where the creep
comes from. The settle deck holds the clock in ph2 for over 200 ns, so the switched-capacitor CMFB
is not refreshed, and the load gates float on the sense capacitors. The output common mode starts
ph2 at 0.538 V and falls to 0.443 V by the end of the hold, with vlg falling from 0.384 to
0.338 V. With the common mode that low, the lower output sits near 0.32 V at the end of the step,
where the incremental gain is compressed, so the closed-loop error grows as the common mode falls
and the differential output creeps with it. The tail is held throughout by the replica loop.

The model holds the output common mode at vcm through its ideal common-mode loop and takes its gain
compression from the differential output alone, so it cannot show this drift. Its small-signal
response was checked against the transistors' at each corner, and its unity-gain frequency with
the stage load comes out 5.9 to 7.4 % under the transistors', because one doublet cannot follow
the notch and peak that the transistors' response has between 100 and 300 MHz.

The row stays on the pending list with these figures. A fix in the model would need a
common-mode loop of its own, with the CMFB's capacitive hold in ph2 and the load's current
imbalance that drives the drift, and a compression that follows each output's level.

## The settle bench from static levels

The common mode of 0.538 V at the start of the held ph2 is not the circuit's settled state. The
settle bench started its slow loops from nothing, and 480 ns of conversions leave the servo far
from its settled level at ss_hot, so the drift above was the servo and the CMFB still on their way.
The stage bench has started from the corner's static levels for some time (benches/fixtures/static_start.sp),
and the settle bench now includes the same start. The model's run of the same deck leaves that
include out, because the model has no servo or CMFB nodes to hold. The settle bench then gives
17.96 ns at ss_hot (was 22.86 ns) and 11.85 ns at tt (was 11.32 ns) (signoff sim, settle bench,
extracted core).
With that start the model bench gives 18.80 ns against 17.96 ns at ss_hot (+4.7 %) and 14.36 ns
against 13.47 ns at ff_hot (+6.6 %) (signoff sim, model bench, extracted core), and the row is met
there. The model's ideal common-mode hold stays a limit of the model for a clock held much longer
than a phase.

In the sign-off run at 742bc09 (bash .ci/run in a fresh clone) the settle bench's static start then
found no operating point at ff_hot, where the earlier runs had been made with smaller summing
switches that were later set back. The settle deck solved its operating point with the input
already at -0.125 V, while the stage bench solves it at zero input. The settle input now starts at
0 and steps to -0.125 V at 2 ns, before the first sample phase, and the settle bench converged at
all five corners: 11.80 ns (tt), 13.04 ns (ss_cold), 17.96 ns (ss_hot), 8.62 ns (ff_cold) and
13.39 ns (ff_hot) (signoff sim, settle bench, extracted core).
