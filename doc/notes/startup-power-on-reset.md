# Start-up at ss_cold stopped in the phase generator's co-simulation

In the sign-off run at 23ec519 the start-up bench stopped at 0.53 us at ss_cold, after d_cosim had
printed "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI". The bench ramps vdda,
vddd and vcm together over 1 us, and rst_n was released at 10 ns, so the phase generator began to
count while vddd was still rising. At 0.53 us vddd was near the input bridges' threshold, which is
fixed at half the final vddd (0.54 V at ss_cold), and the bridges' outputs drive the full final
level into clock drivers that sit on the ramping supply. d_cosim runs Icarus forward as each time
step is accepted and cannot take it back, so a step that ngspice rejects after the logic has moved
leaves the two simulators out of step. The other four corners passed in the same run (2.11 to
2.47 us). That failing run was not repeated here.

The ADC's power-on reset now holds rst_n low until both supplies are up, and the start-up bench
releases it at the end of the 1 us ramp. The clock keeps running during the ramp and the servo and
bias blocks still start from zero supply, so the bench keeps its meaning, and the start-up time is
still counted from the start of the ramp. The requirement on the user is in the README's ports
table.

With the reset held, `signoff sim` of the start-up bench (extracted core, 2.8 us, trtol 7 as in the
note on the bench's CPU time) ran through at every corner without a co-simulation message:

| corner | startup_us | servo_ratio | pairs | final cm | final tail |
|---|---|---|---|---|---|
| tt | 1.559 | 0.660 | 5 | 0.5987 V | 596 uA |
| ss_cold | 1.996 | 0.837 | 12 | 0.5977 V | 531 uA |
| ss_hot | 2.371 | 0.856 | 12 | 0.5956 V | 562 uA |
| ff_cold | 1.309 | 1.232 | 9 | 0.5987 V | 640 uA |
| ff_hot | 1.309 | -0.309 | 11 | 0.5985 V | 656 uA |

The start-up row is met at every corner. tt and ss_cold gave the same figures under trtol 1.

## Overshoot at the fast corners

The servo ratio now misses its row at ff_cold and ff_hot. With the bias blocks settled before the
first clock, the output common mode rises from 0.52 V (ff_cold) and 0.49 V (ff_hot) past its final
value, peaks 9 (ff_cold) and 8 (ff_hot) amplify phases after the first at 603.4 mV and 605.3 mV,
and then falls back to 598.7 mV and 598.5 mV over the rest of the record, removing only 3 to 5 %
of the error in the first cycles after the peak. That is an overshoot of 4.7 mV and 6.7 mV beyond
the final value, which the row does not allow. The
ratio at ff_cold comes out above 1 rather than negative because the sign change falls between
samples whose error is under the measure's 3 mV floor. In the sign-off run at 23ec519, with the
logic released during the ramp, the four corners other than ss_cold gave 0.847 to 0.869.

We read the two speeds as the CMFB refresh, which halves an error every cycle, bringing the output
to the level that the replica finger sets for vbl, and the servo, which then removes the replica's
own error slowly. At the fast corners that level lies above the servo's final value,
so the approach is not monotonic. This was not checked by probing vbl, and nothing in the servo
was changed here. The row stays on the pending list.
