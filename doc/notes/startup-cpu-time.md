# CPU time of the start-up bench

The start-up bench was about half of CI's CPU time in the sign-off run at 23ec519 (9835 s over
five corners, 2011 s the longest, about 80,000 time points for 2.8 us). Most of those points sit
at the clock edges. A run of the bench's first 0.3 us at tt, with the ramp shortened to 50 ns so
that the logic ran for most of it, had about 95 accepted points a clock cycle and twice that in a
cycle where a phase changes, three quarters of them within 0.3 ns after a clock edge.

ngspice lowers trtol, the factor on the truncation-error estimate, from its default of 7 to 1 in
every circuit that holds an XSPICE device, and says so in the log ("Reducing trtol to 1 for xspice
'A' devices"). Our XSPICE devices are the bridges and the d_cosim of the phase generator, which
pass events rather than integrate, and the tighter estimate mostly shortens the steps around
every clock edge. `set xtrtol=7` puts the default back for the whole circuit.

Settings tried on that 0.3 us run at tt (CPU seconds of one ngspice on a shared machine):

| setting | accepted points | rejected points | CPU |
|---|---|---|---|
| as before (trtol 1, reltol 1e-4, at most 250 ps) | 9123 | 2776 | 102 s |
| trtol 7 | 5652 | 1161 | 69 s |
| trtol 7, at most 1 ns | 4985 | 1087 | 59 s |
| at most 1 ns | 8716 | 2660 | 114 s |
| reltol 1e-3 | 5178 | 1191 | 79 s |
| clock as a 1.9 ns triangle into the input buffer | 8712 | 3453 | 138 s |

A step of up to 1 ns moved a tail sample by 1.1 %, and reltol 1e-4 is what keeps the kit's MOS
from stopping on "timestep too small", so only trtol 7 was taken. A slow clock edge costs more
than it saves, because the buffer then spends longer switching.

The whole bench (2.8 us, power-on reset held to the end of the ramp) was then run at three corners
with both settings, with `signoff sim` on the extracted core (wall time of one ngspice on one
core of a shared machine):

| corner | trtol | time points | run time | startup_us | servo_ratio | final cm | final tail |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 75,847 | 915 s | 1.996295 | 0.836994 | 0.597750 V | 530.919 uA |
| ss_cold | 7 | 44,841 | 451 s | 1.996294 | 0.837126 | 0.597749 V | 530.917 uA |
| tt | 1 | 76,458 | 803 s | 1.558693 | 0.660482 | 0.598725 V | 595.700 uA |
| tt | 7 | 48,144 | 553 s | 1.558697 | 0.659680 | 0.598729 V | 595.702 uA |
| ff_cold | 1 | 80,099 | 939 s | 1.308636 | 1.242224 | 0.598722 V | 639.905 uA |
| ff_cold | 7 | 48,367 | 673 s | 1.308639 | 1.231821 | 0.598733 V | 639.909 uA |

Over all 28 amplify-phase samples the two settings differ by at most 0.15 mV in common mode,
0.06 % in tail current and 5 ps in the sample instants (ss_cold), by 0.09 mV, 0.03 % and 4 ps at
tt, and by 0.10 mV, 0.04 % and 3 ps at ff_cold. The start-up figure moves by 4 ps at most. The
servo ratio moves by 0.0008 at tt and ss_cold and by 0.010 at ff_cold, where it is taken from
errors of only 3.6 to 4.7 mV, so 0.1 mV on a sample shows. Both settings miss the servo ratio row
at ff_cold the same way. The bench now runs with trtol 7, which saves 28 % of the run time at
ff_cold, 31 % at tt and 51 % at ss_cold.

The five corners took 451 to 673 s each with trtol 7, 2855 s in all (tt 553, ss_cold 451, ss_hot
594, ff_cold 673, ff_hot 584), on a machine shared with other runs. The sign-off run's 9835 s
came from eight runs at a time on eight cores, with ss_cold stopping at 0.53 us, so it is not a
like-for-like figure, and CI's own time will show the saving there.

## The same setting on the settle and stage benches

The settle and stage benches also run the phase generator in d_cosim, so ngspice runs them at
trtol 1 as well. We tried `set xtrtol=7` on copies of both and left the benches themselves
unchanged:

| bench, corner | trtol | run time | figures |
|---|---|---|---|
| settle, tt | 1 | 260 s | settle_ns 11.3234 |
| settle, tt | 7 | 167 s | settle_ns 11.3233 |
| settle, ss_hot | 1 | 278 s | settle_ns 22.9391 |
| settle, ss_hot | 7 | 188 s | settle_ns 22.9425 |
| stage, tt | 1 | 364 s | error_pct 0.019156, offset_mv -1.00199, out_cm_v 0.55662, sum_cm_excursion_mv 27.623, gap_ns 3.8773, power_mw 1.5183 |
| stage, tt | 7 | 212 s | error_pct 0.019162, offset_mv -1.00201, out_cm_v 0.55664, sum_cm_excursion_mv 27.538, gap_ns 3.8795, power_mw 1.5183 |
| stage, ss_hot | 1 | 319 s | error_pct 0.55592, offset_mv -1.3796, out_cm_v 0.55044, sum_cm_excursion_mv 32.276, gap_ns 3.8627, power_mw 1.2823 |
| stage, ss_hot | 7 | 199 s | error_pct 0.55645, offset_mv -1.3797, out_cm_v 0.55047, sum_cm_excursion_mv 32.278, gap_ns 3.8655, power_mw 1.2823 |

The settling time moves by 3.4 ps at ss_hot against a 25 ns row, and the stage figures by at most
0.0005 % FS of error, 0.03 mV of common mode, 0.09 mV of excursion and 3 ps of gap, while both
benches take 32 to 42 % less time. These runs are at tt and ss_hot only. Both benches now run
with trtol 7 as well.
