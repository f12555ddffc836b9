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
     - benches/fixtures/static.sp, used by ac, swing, cmrr and trim_op. Every static deck checks the switch gates in its operating point. The comparison of the static output common mode and differential output with the settled clocked stage is not automated yet.
   * - R2
     - At 1.08 V and -20 C a transmission gate passing 0.45 to 0.65 V has 20 to 70 kOhm, far too slow for Cs in a 27 ns phase.
     - high
     - Mid-rail switches are gate-boosted NMOS switches (gs_bootstrap_switch), sized for at most 200 Ohm at ss_cold.
     - benches/switch.sp prints R_on over 0.3 to 0.9 V (run by hand: 128 Ohm at tt, 187 Ohm at ss_cold, 115 Ohm at ff_hot). The settle and stage rows at ss_cold.
   * - R3
     - With g_m/I_D falling by 20 to 35 % at 105 C, gain and unity-gain frequency miss at ss_hot if the budget is set at typical.
     - high
     - The input pair is sized for g_m/I_D near 15 at 0.3 mA (4.7 mS typical), and the boost amplifiers for their gain at 105 C.
     - The ac rows at ss_hot and ff_hot. The boost amplifier block bench (benches/boost.sp) was run by hand at five corners.
   * - R4
     - With vpc at 0.20 V and a 40 to 60 mV tail, M1 leaves saturation at 105 C, and a vcmi generator driven from vtg would take the replica loop's DC gain away.
     - high
     - vcmi comes from a replica of M1 on its own linear tail in gs_bias, with its gate at vdda and never at vtg. vpc is raised to 0.22 V and the tail runs near 35 mV.
     - The ac bench prints V_DS - V_DSsat of M1, M3 and M5 at every corner.
   * - R5
     - Clocked warm-up before every static figure put CI at 70 to 150 minutes.
     - high
     - ac, swing, cmrr, trim and trim_hold are operating points, DC sweeps and small-signal runs only. Only settle, stage and startup are clocked.
     - The README records the CPU time of each bench from the CI run.
   * - R6
     - ncg sits near 0.8 to 0.85 V at ss_cold, above the range of a cascoded PMOS-input folded cascode.
     - medium
     - gs_boost_p has a single long PMOS above each output.
     - benches/boost.sp prints every margin of gs_boost_p. The swing bench does not print them yet.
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
