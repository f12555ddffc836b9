# Servo ratio on waking at the ff corners

With the servo held for 13 conversions, every corner wakes within 2 us, but the servo's approach
after the hold swings past its final value at both ff corners, as it does after reset
(doc/notes/servo-hold-count.md). All runs are the wake bench with `signoff sim`, extracted core,
the record stopped once decided (doc/notes/wake-record-length.md).

| corner | wake_us | servo_ratio | record | CPU |
|---|---|---|---|---|
| tt | 1.372 | 0.634 | 1.92 us | 499 s |
| ss_cold | 1.810 | 0.783 | 2.35 us | 582 s |
| ss_hot | 1.935 | 0.739 | 2.35 us | 699 s |
| ff_cold | 1.122 | -0.011 | 2.17 us | 610 s |
| ff_hot | 1.247 | 1.638 | 2.23 us | 583 s |

At both ff corners the common mode rises through 0.6 V and peaks above its final value, by 9.7 mV
at ff_hot and 7.5 mV at ff_cold, and then swings back by 1 to 2 mV. At ff_hot the ratio of
successive errors exceeds 1 while the error against the final value still grows, and at ff_cold
the one sign change that the ratio counts gives -0.011. The cause and the attempts on the servo's
proportional step are in the note on the hold count. The ratio row stays open at ff_cold and
ff_hot until the servo's loop gain no longer rises at the ff corners.

The wake-up is slowest at ss_hot, 65 ns (one conversion) inside the 2 us row, because the servo
there starts 148 mV from its final value and moves the common mode by only 5 to 11 mV a
conversion. The records of ss_cold and ss_hot ran to the bench's 2.35 us end, because the common
mode still crept by more than 0.5 mV a conversion after it entered the 10 mV window.

With the hold back at 8 conversions (doc/notes/servo-hold-count.md), the sign-off run at dfd9b48
gave wake-ups of 0.934 to 1.622 us and servo ratios of 0.58 to 0.79 at tt and the ss corners, and
1.454 (ff_cold) and 1.710 (ff_hot) at the fast corners, where the row stays open. The slowest
wake-up, at ss_hot, now has 0.38 us in hand.
