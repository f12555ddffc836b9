# Length of the wake and recover records

The wake bench first ran a fixed 2.2 us record. At tt it took 684 s of CPU (signoff sim, extracted
core) and woke at 0.997 us, so more than half of the record only confirmed a settled stage. Five
corners, one mismatch seed, the recover bench and five pd_current runs would then have needed
about 70 CPU minutes, against the 50 that CI has left for them.

The record now ends as soon as measure.wake can decide. ngspice pauses the transient 0.2 ns before
each clock edge that ends an amplify phase (`stop when time > ...`, then `resume`), and the control
script reads the output common mode and the stage error there. The run ends after six conversions
in a row with the common mode within 8 mV of vcm and moving by at most 0.5 mV, and the error
moving by at most 0.1 mV. A stage that does not settle runs to the old end, where the measurement
reports the wake-up as undecided or over 2 us, so the shorter record cannot pass a slow wake-up.

| run at tt (signoff sim, extracted core) | record | CPU | wake_us | servo_ratio |
|---|---|---|---|---|
| fixed record | 2.2 us | 684 s | 0.99696 | 0.5832 |
| stop on six settled conversions (error and common mode window only) | 1.42 us | 415 s | 0.99696 | 0.5881 |

The wake-up is the same to the picosecond. The servo ratio moved by 0.005 because its errors are
taken against the last sample, and at ff_hot the first version stopped while the common mode
still crept by 0.8 mV a conversion. The 0.5 mV limit on that movement was added for this reason.
The recover bench stops the same way after its last fall of pd.
