# Servo hold count and the servo's approach at the ff corners

gs_phases holds the servo for a count of conversions after rst_n or pd is released, so that the
servo does not integrate while the CMFB is still bringing the outputs to vcm. We took the count
from runs in which the servo was held far longer than needed and read how long the CMFB alone kept
moving the output common mode. Every run below is `signoff sim` with the extracted core.

| bench, corner, servo hold | conversions in which the common mode moved by more than 2 mV |
|---|---|
| startup, ff_cold, 8 | the first 4 (0.41 mV from the 5th on) |
| startup, ff_hot, 8 | the first 5 (0.49 mV from the 6th on) |
| wake, ss_cold, 24 | the first 10 (1.81 mV in the 11th, 0.68 mV in the 13th) |
| wake, ff_hot, 24 | the first 13 (1.95 mV in the 14th, 0.95 mV in the 16th) |

After an unbounded power-down the outputs start near the rail at ff_hot (1.24 V common mode in
the first conversion), and the CMFB undershoots to 0.49 V before the bias mirrors and the
replica load settle, so the wake-up sets the count and not the start-up. HoldConversions is 13.
With 8, the servo started while the CMFB still moved the common mode by 4 to 9 mV a conversion at
tt, ss_cold and ff_hot, and at ff_hot the wake-up then overshot 0.6 V by 14 mV (wake_us 1.184,
servo ratio -0.024).

## The approach after the hold

The hold does not close startup_servo_ratio at the ff corners. At start-up the CMFB has settled
by the 6th conversion, well inside any hold, and the servo then starts from a steady error of
38 mV (ff_cold) or 55 mV (ff_hot) and still swings past its final value. The overshoot is the
servo loop's own, from its integral gain, the proportional step of XRPI and the lag of the CMFB's
refresh capacitors, and its loop gain is highest at the ff corners.

| XRPI, hold | startup ff_cold | startup ff_hot | other runs |
|---|---|---|---|
| 83 kOhm, 8 | 1.295 (7.4 mV over, slow swing) | 1.714 (9.4 mV over) | wake ff_hot -0.024 |
| 166 kOhm, 8 | -0.854 (rings by 5 mV, period 7 conversions) | 0.577 | startup ss_hot undecided at 2.75 us (0.589 V), wake ff_hot -0.164 |
| 120 kOhm, 13 | -1.147 (rings by 4 mV) | 0.965 | |

A larger proportional step damps the slow swing at ff_hot but makes ff_cold ring faster, and it
leaves a slow tail at the ss corners, because the closed loop's slow pole moves toward the
zero of XRPI and the reservoir. No value of XRPI alone meets the row at both ff corners, so the
servo keeps 83 kOhm and startup_servo_ratio stays open there. The next step is a servo whose
loop gain does not rise at the ff corners, for example a pair tail that falls with the CMFB's
gain from vbl to the output, rather than a different hold.

## Cost of the longer hold

Five more held conversions delay the servo by 0.31 us. At ss_hot the servo then starts from an
error of 139 mV at start-up and 148 mV on waking, its slowest case. The start-up bench's 2.8 us
record ended there with the common mode at 0.583 V and rising (startup_us undecided), so the record
now runs to 3.4 us. The wake-up at ss_hot is 1.935 us against 2 us, with servo ratio 0.739.

A slower servo was tried as well, to make the approach first order at the ff corners: XCRES at
3 pF and XRPI at half its value, so the zero stays where it was and the loop gain halves. The
wake bench at ss_hot then ended its 2.35 us record with the common mode still at 0.550 V, so the
wake-up was undecided and far over 2 us (signoff sim, wake bench at ss_hot, extracted core, in a
copy of the tree with hold 13). The wake-up at ss_hot needs the servo's present speed, and the
ff corners need less loop gain, so the fix has to flatten the servo's loop gain over the corners
rather than scale it.

## Back to 8 for the stage after reset

The hold follows every release of rst_n, and the clocked fixture releases rst_n at 10 ns, so the
stage and settle benches run with the servo held from the start of their records. With 13
conversions the hold ended at 0.82 us of the stage bench's 0.95 us record, and output_cm missed at
ss_hot with 0.584 V (signoff sim, stage bench at ss_hot, extracted core), where a hold of 8 had
given 0.5956 V. The servo ratio misses at the ff corners with either count, so 13 bought no row,
and HoldConversions is 8 again. The servo then starts while the CMFB still moves the common mode
after an unbounded power-down at tt, ss_cold and ff_hot. Separate counts after reset (the CMFB
settles within 5 conversions) and after pd (13) would serve both, and need a flop that remembers
which of the two cleared the phase generator.
