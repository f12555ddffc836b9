# CI over its CPU budget

CI must end within 120 minutes on a 2-core machine, which leaves about 200 CPU minutes. The run
before power-down took 147.5. The sign-off run at dfd9b48 took 14415 s of user time and 71 s of
system time, 241 CPU minutes, by the shell's time around `bash .ci/run` (make crossings and make
references ran alongside at nice 10 and are not counted).

The growth, from the run folders' file times against the earlier run:

| bench | before | at dfd9b48 | why |
|---|---|---|---|
| wake | none | 2868 s, 7 runs | five corners and two mismatch seeds at tt, records of 1.6 to 2.35 us |
| recover | none | 614 s | a 3.3 us record at tt |
| trim_hold | 1091 s | 2665 s | every code's deck brings the fixture up by its own supply ramp |
| startup | 5472 s | 3454 s | the record grew from 2.8 to 3.4 us for the hold of 13, then the hold went back to 8 |
| model | 1633 s | 1816 s | the model's wake-up record at tt |

The start-up record was cut back to 3 us for the final run. The largest saving left is in
trim_hold: the trim search solves one deck a code, and each deck ramps the supply from zero. A
search that ramps once and then changes the code by `alter` of the code sources, without a reset,
would bring it back near its old time. The wake and recover records are already stopped as soon
as the measurement can decide.

The final run at 8958e84, with the 3 us start-up record, took 14065 s of user time and 72 s of
system time, 235.6 CPU minutes, so CI stays over its budget until trim_hold or the power-down
benches are made cheaper.
