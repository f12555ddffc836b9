# Servo wind-up after the power-on reset

With rst_n held low to the end of the supply ramp, the first amplify phase ends with the outputs
85 to 116 mV under 0.6 V at the fast corners, and the CMFB needs a few conversions to bring them
up. The servo integrates that error as well, so the output common mode then overshoots its final
value, and the row startup_servo_ratio, which asks for a monotonic final approach, is missed at
ff_cold and ff_hot. Every figure below is from the start-up bench with the reset held (signoff sim,
extracted core).

| servo | ff_cold ratio | ff_hot ratio | largest overshoot past the final value |
|---|---|---|---|
| integrator alone, 3 pF, 2.3 uA pair | 1.232 | -0.309 | 6.7 mV (ff_hot) |
| proportional path, 1.5 pF and 83 kOhm, 2.3 uA pair | -3.595 | -4.126 | 27.5 mV (ff_hot) |
| as above, weak-inversion pair on 0.6 uA | -0.379 | 1.631 | 12.0 mV (ff_cold) |
| as above, with the stage's summing switches at 2 um (not built) | -0.949 | 1.512 | 15.5 mV (ff_cold), 9.0 mV (ff_hot) |

The proportional path made the stage bench settle faster from its static start, but after a reset
its larger gain winds up further. A weak-inversion pair at a quarter of the tail current keeps the
g_m, and with it the small-signal loop, while a large error moves the reservoir by at most 25 mV a
cycle. That roughly halves the overshoot at ff_cold and cuts it to a third at ff_hot, but the
approach still swings once past the final value with a period of about 14 conversions, so the row
stays open. The start-up time itself is 1.43 to 1.50 us at these corners, against 5 us allowed.

Holding the servo's integration until the CMFB has settled (for example from the phase
generator's first conversions after reset) is the next step. It needs a change to the logic, which
is still to be built with its own bench.

The last row is the same servo in a copy whose stage had smaller summing switches, tried for the
row input_cm_excursion and not built (doc/notes/summing-node-injection.md); the approach still
overshoots at both fast corners, with start-up at 1.50 us (ff_cold) and 1.43 us (ff_hot).

The weak-inversion pair is the one built. With it the start-up bench settles in 1.50 us at tt,
1.87 us at ss_cold and 2.12 us at ss_hot, with servo ratios of 0.57, 0.80 and 0.76, and the stage
bench ends its last amplify phase at 0.5986 to 0.5999 V at the five corners, with stage errors of
0.0042 to 0.026 % FS (signoff sim, start-up and stage benches, extracted core).
