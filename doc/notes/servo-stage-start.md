# Stage record started from a guess, and the servo wound past its range

The stage bench ended its record with the output common mode 15 to 50 mV low. We ran the gain-of-2
stage at tt with ideal phase sources and the servo's nodes saved (a development copy of the stage
bench, 1.5 us, schematic with the extracted core), and it reproduced the stage bench (0.558 V
against 0.557 V at 940 ns). The record did not show a slow servo so much as a kick at its start.
The operating point before the record leaves vlg floating at 0.448 V, so the first amplify phase
ended with the outputs at 1.11 V. The servo saw 0.5 V of error and drove its reservoir from 0.45 V
down to 0.26 V, below the threshold of XMCOR, where the correction current and with it the loop
gain vanish. Climbing back out took the rest of the record.

Three things were tried in the same bench.

- With the reservoir held at 0.421 V by a source, everything else settled at 0.37 a cycle, to
  2.3 mV under vcm. The CMFB and the rest of the stage are fast.
- A 1.5 pF reservoir alone rang (11.6 mV of overshoot at tt). A weak-inversion pair at a quarter of
  the tail current, with the same g_m, cut the kick from 150 to 90 mV of reservoir, but then the
  recovery was slew-limited to 12 mV of reservoir a cycle. At ss_cold, where the output common mode
  moves only 0.34 V per volt of reservoir, the error was still -4.5 mV at 1.5 us.
- The settled reservoir depends on the corner (0.27 V at ff_hot, 0.42 V at tt, 0.52 V at ss_hot and
  0.55 V at ss_cold), so the bench's start of 0.45 V was a guess made at tt.

## Fix

The stage bench now starts from the static operating point of its own corner. The operating point
before the record closes the common-mode and differential loops as the static testbench does,
through switches that open 1 ns into the record (benches/fixtures/static_start.sp). vlg, the
outputs, the refresh capacitors and the reservoir then start at the corner's static levels, and
the clocked loops move from there to their own settled point. Start-up from nothing stays the
start-up bench's job.

The servo also gained a proportional path. An 83 kOhm resistor in series with a 1.5 pF reservoir
puts the controller's zero near the CMFB refresh pole. From the static start, the ideal-phase bench
then ends its amplify phases within 1.0 to 2.7 mV of 0.6 V at 950 ns at tt, ss_cold, ss_hot and
ff_hot, against 2.8 to 5.2 mV with the 3 pF integrator alone.

The stage bench itself, run at each corner with the servo and the static start (signoff sim, stage
bench, schematic with the extracted core), ends its last amplify phase at 0.5985 V (tt), 0.5973 V
(ss_cold), 0.5976 V (ss_hot), 0.5985 V (ff_cold) and 0.5991 V (ff_hot), with stage errors of
0.0043 to 0.026 % FS. The start-up bench settles in 1.73 us at tt, 1.85 us at ss_hot, 1.73 us at
ff_hot and 1.98 us at ff_cold, with servo ratios of 0.77, 0.86, 0.69 and 0.76 a cycle, against
2.11 to 2.47 us and 0.85 to 0.87 with the integrator alone (signoff sim, start-up bench). It was not
run at ss_cold with this servo, because there the phase generator's co-simulation stopped first.
