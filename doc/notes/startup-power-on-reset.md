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
the final value, which the row does not allow. The ratio at ff_cold comes out above 1 rather than
negative because the sign change falls between samples whose error is under the measure's 3 mV
floor. In the sign-off run at 23ec519, with the
logic released during the ramp, the four corners other than ss_cold gave 0.847 to 0.869.

To see where the overshoot comes from, the bench was run once more at ff_hot with vbl and the
servo's reservoir saved, with the reset held as now and with rst_n released at 10 ns as before
(trtol 7 both, copies of the tree). vbl starts the clocked phase at 671.1 mV, within 0.4 mV of
where it ends (670.7 mV), so the replica's starting point is not the cause. While the CMFB is still
bringing the output up from 485 mV, the servo integrates that large error, and its reservoir rises
from 234.5 mV to 275.8 mV before it falls back to 266.5 mV. vbl follows it down to 667.4 mV, which
is 3.3 mV below its final level, and the output common mode peaks at 605.3 mV one cycle later.
So the servo winds up on the first cycles' error and then unwinds at its own slow rate.

With rst_n released at 10 ns the same corner gave a start-up of 2.113 us and a servo ratio of
0.855, within the range of the sign-off run. There the first amplify phase ends at 0.55 us on a
supply still ramping, the output reaches 690 mV by the end of the ramp, and it then approaches
0.6 V from below for the rest of the record, so the final approach is monotonic. With that release
the ss_cold run stopped at 0.53 us in the sign-off run, so it is not an answer. The overshoot belongs to the servo, which is not
changed here, and the row stays on the pending list.
