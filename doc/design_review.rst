Design review
=============

The plan was read by reviewers who took no part in it, with only the requirements and the plan in hand. Each of them worked concrete cases through it by hand and reported the faults that they could show. The table keeps each finding in our own terms, its severity, what we changed, and the bench or run that covers it now. Where that bench is not built yet, the entry says so and names where it will run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Charge-defined nodes (vlg, the summing nodes) held through 1 TOhm drift by about 1 V under gate leakage in an operating point, so every static figure is read at a wrong bias point with the amplifier open at DC.
     - high
     - Static benches close the loops at DC through 1 GH inductors. The outputs feed the opposite inputs with a shift to vcmi, and vlg is held from a source equal to the output common mode minus (vcm - vbl), which closes the common mode only.
     - benches/fixtures/static.sp, used by ac, swing, cmrr, insert and trim_op. Every static deck checks the switch gates in its operating point. The goals static_cm_error (5 mV) and static_diff_error (1 mV) compare the static output common mode and differential output with the settled clocked stage, at tt and at ff_hot, where leakage is largest.
   * - R2
     - At 1.08 V and -20 C a transmission gate passing 0.45 to 0.65 V has 20 to 70 kOhm, far too slow for Cs in a 27 ns phase.
     - high
     - Mid-rail switches are gate-boosted NMOS switches (gs_bootstrap_switch), sized for at most 200 Ohm at ss_cold.
     - benches/switch.sp prints R_on over 0.3 to 0.9 V; make switch runs it at tt, ss_cold and ff_hot, outside CI (before the clocked benches were closed: 128 Ohm at tt, 187 Ohm at ss_cold, 115 Ohm at ff_hot). The settle and stage rows at ss_cold.
   * - R3
     - With g_m/I_D falling by 20 to 35 % at 105 C, gain and unity-gain frequency miss at ss_hot if the budget is set at typical.
     - high
     - The input pair is sized for g_m/I_D near 15 at 0.3 mA (4.7 mS typical), and the boost amplifiers for their gain at 105 C.
     - The ac rows at ss_hot and ff_hot. The boost amplifier block bench (benches/boost.sp) was run by hand at five corners.
   * - R4
     - With vpc at 0.20 V and a 40 to 60 mV tail, M1 leaves saturation at 105 C, and a vcmi generator driven from vtg would take the replica loop's DC gain away.
     - high
     - vcmi comes from a replica of M1 on its own linear tail in gs_bias, with its gate at vdda and never at vtg. vpc is raised to 0.22 V and the tail runs near 35 mV.
     - The ac bench prints V_DS - V_DSsat of M1 to M6 at every corner.
   * - R5
     - Clocked warm-up before every static figure put CI at 70 to 150 minutes.
     - high
     - ac, swing, cmrr, trim and trim_hold are operating points, DC sweeps and small-signal runs only. Only settle, stage and startup are clocked.
     - The README records the CPU time of each bench from the CI run.
   * - R6
     - ncg sits near 0.8 to 0.85 V at ss_cold, above the range of a cascoded PMOS-input folded cascode.
     - medium
     - gs_boost_p has a single long PMOS above each output.
     - The swing bench prints V_DS - V_DSsat of every device of gs_boost_p in the whole amplifier, their smallest, and the level of ncg, at every corner; benches/boost.sp prints them for the block alone.
   * - R7
     - The trim in millivolts follows I_D/g_m, which rises by 26 % or more to 105 C, so a large trim held over temperature leaves about 2 mV.
     - medium
     - The input pair is large for a small offset, and the trim unit is mirrored from I_C.
     - trim_hold prints the measured trim step at each corner.
   * - R8
     - In a static operating point the phase generator sits in reset, so the switches are not in the amplify state and the stage load drops off.
     - medium
     - Static benches instantiate gs_analog and hold the clock drivers' inputs at their amplify-phase levels.
     - Each static deck fails unless every switch gate is at its amplify-phase level.
   * - R9
     - A decoded binary count glitches at 7 to 8 and 15 to 0, and a ph1e pulse at the start of ph2 corrupts the sample.
     - medium
     - Each phase is its own flop, loaded from the decode of the next state.
     - tests/logic/gs_phases_tb.sv (run by hand in Icarus). The stage bench fails on a gap under 2 ns at the switch gates.
   * - R10
     - Taking the final value at the end of ph2 lets a slow stage pass, and the band is 7.6 time constants, not 6.9.
     - medium
     - The settle bench stops the clock in ph2 through the hold input and takes the final value after 200 ns.
     - tests/test_settle.py: a single pole of 3.5 ns from -0.25 to +0.25 V gives 26.6 ns, in both directions, and truncated or missing files fail.
   * - R11
     - A sense capacitor closed at DC by its own inductor forces outp = outn in the operating point, so an input offset flows as current through the inductors and every offset reading is zero, whatever the mismatch or the trim code.
     - high
     - One inductor on vlg, from a source equal to the output common mode minus (vcm - vbl), closes the common mode only; the differential output is free to show the offset.
     - The insert bench: an offset of +5 mV and then -5 mV inserted in the fixture's feedback path must be read back within 0.1 mV (rows offset_reading_pos and offset_reading_neg, every corner). At tt it reads 4.9998 and -4.9997 mV (signoff sim, insert bench, schematic).
   * - R12
     - The trim range in millivolts follows I_D/g_m, so a full scale of 12 mV set at typical g_m covers only 11.4 mV in a process with 5 % more g_m/I_D, and no row measured the range: the mismatch seeds only use codes near the centre.
     - medium
     - The trim DAC's reference diode is 12 units, so that the full scale is about 14 mV at the trim condition (1.2 V, 27 C) in the fast process.
     - trim_hold prints the offset added by codes 0 and 63 at the trim condition in each corner's process, and the rows trim_range_low and trim_range_high ask for 12 mV each way in every sample at every corner. The nominal ff sample gives +14.35 and -14.35 mV (signoff sim, trim_hold, ff_hot, schematic).
   * - L1
     - At ff_hot the output common mode ended the amplify phase at 0.506 V, the reset switches carried the common-mode current in ph1, vbl drifted by 30 mV as the refresh capacitors pulled it, and start-up ended 21 to 92 mV from 0.6 V at the outer corners.
     - high
     - vbl comes from gs_cm_servo: a replica finger of M7, diode-connected through two fingers of M5 on the core's pcg and fed from I_C/4 and four trim units, plus a correction current that a servo on the sampled output common mode sets. The old replica's amplifier could not pull vbl below about 0.52 V at ff_hot, where the loads need 0.47 V.
     - The rows output_cm (stage bench, within 10 mV of 0.6 V, every corner), startup and startup_servo_ratio, and the static and clocked common-mode goals at every corner. The static operating point gives 0.600 V at all five corners.
   * - S2
     - vlg moves by only k = 0.35 to 0.42 of the output in ph2, so an open-loop replica with 1.7 mV of sigma on vbl gives 5 to 9 mV of output sigma.
     - high
     - The servo samples (outp + outn)/2 against vcm at the end of ph2 on 100 fF capacitors, holds the sample through the next cycle and integrates it on a 3 pF reservoir, so its own input pair (8 um2 each) sets the accuracy.
     - The startup and output_cm rows at every corner. No mismatch run of the end-of-ph2 common mode has been made yet.
   * - S3
     - The tail falls by 5 to 11 % with the input common mode in ph2, which moves vlg* by 3 to 7 mV and the output common mode by 9 to 21 mV.
     - high
     - The servo measures the real output common mode at the end of ph2, so it removes this error with the others.
     - As S2.
