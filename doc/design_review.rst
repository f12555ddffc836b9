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
     - The logic bench fails when a phase output of the routed netlist is not buffered straight from a flop of its own, on any overlap in Icarus (RTL and routed netlist), and on an overlap or a gap under 2 ns at the switch gates of its model run. The stage bench fails on a gap under 2 ns at the switch gates.
   * - R10
     - Taking the final value at the end of ph2 lets a slow stage pass, and the band is 7.6 time constants, not 6.9.
     - medium
     - The settle bench stops the clock in ph2 through the hold input and takes the final value after 200 ns.
     - tests/test_settle.py: a single pole of 3.5 ns from -0.25 to +0.25 V gives 26.6 ns, in both directions, and truncated or missing files fail.
   * - R11
     - A sense capacitor closed at DC by its own inductor forces outp = outn in the operating point, so an input offset flows as current through the inductors and every offset reading is zero, whatever the mismatch or the trim code.
     - high
     - One inductor on vlg, from a source equal to the output common mode minus (vcm - vbl), closes the common mode only; the differential output is free to show the offset.
     - The insert bench: an offset of +5 mV and then -5 mV inserted in the fixture's feedback path must be read back within 0.01 mV (rows offset_reading_pos and offset_reading_neg, every corner, tightened from 0.1 mV with L7 below).
   * - R12
     - The trim range in millivolts follows I_D/g_m, so a full scale of 12 mV set at typical g_m covers only 11.4 mV in a process with 5 % more g_m/I_D, and no row measured the range: the mismatch seeds only use codes near the centre.
     - medium
     - The trim DAC's reference diode is 12 units, so that the full scale is about 14 mV at the trim condition (1.2 V, 27 C) in the fast process.
     - trim_hold prints the offset added by codes 0 and 63 at the trim condition in each corner's process, and the rows trim_range_low and trim_range_high ask for 12 mV each way in every sample at every corner. The nominal ff sample gives +14.35 and -14.35 mV (signoff sim, trim_hold, ff_hot, schematic).

Review of the first landing
---------------------------

The first landing was read as netlists, decks and waveforms, and its sign-off run was repeated in a fresh clone. Each finding below came with the run that showed it. L1 to L4 changed the bias scheme, and the amended set points were reviewed once more (S1 to S3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - At ff_hot the outputs ended the amplify phase at 0.506 V, vbl drifted 30 mV in 180 ns under the refresh capacitors, the reset switches carried the OTA's common-mode current in ph1, and start-up ended 21 to 92 mV off 0.6 V at the four outer corners.
     - high
     - vbl comes from a replica finger of M7 fed from I_C and the trim reference, and a slow servo (gs_cm_servo) samples the output common mode against vcm at the end of ph2 and trims the replica's current from a reservoir. The servo integrates on a 1.5 pF reservoir with 83 kOhm in series, a proportional path whose zero sits near the CMFB refresh pole, and its input pair runs in weak inversion on 0.6 uA so that a large error winds it up by at most 25 mV of reservoir a cycle. The stage bench starts from its corner's static levels rather than a guess made at tt.
     - The row output_cm (the stage bench's common mode 0.2 ns before ph2 falls, within 10 mV of 0.6 V at every corner), the startup row and the row startup_servo_ratio (between 0 and 1, from the start-up bench's ends of ph2), the static and clocked common-mode goals at every corner, and the crossings. In the sign-off run at cc563cc output_cm, the function rows and the common-mode goals are met at every corner. startup_servo_ratio is open at ff_cold and ff_hot, where the servo winds up after the power-on reset and the output common mode overshoots by 8 to 12 mV (pending list).
   * - L2
     - vpc was 10 uA through 22 kOhm of poly, so M1 sat 7 mV into triode at ff_hot (67.5 dB, CMRR 44.3 dB, 0.72 % FS) and at the edge at ss_hot.
     - high
     - vpc is the source of a follower over an M1 finger held at the edge of saturation on a tail replica, so it follows V_DSsat of M1. M3/M4 have 16 fingers instead of 8, M9 and M9R are 0.3 um long.
     - Rows pair_margin and cascode_margin (30 mV or more at mid-swing, every corner, from the ac bench); the swing bench prints both margins at its 1.0 Vpp points. The planted fault vpc_shifter_width (the shifter diode at twice its width) must fail pair_margin. Crossings in doc/crossings.md.
   * - L3
     - 14 of 40 locked samples missed 55 dB of CMRR, the worst at DC as at 1 MHz.
     - high
     - Shown on the worst sample (ff_hot sample 1) by hand: with an ideal tail the common-mode gain stayed at 0.35, and raising M1's drain by 50 and 100 mV cut it to 0.198 and 0.140, so the cause is the pair's g_ds mismatch near the edge of saturation. M1 got 12 mV more margin.
     - The cmrr row over the 40 locked samples; cmrr_dc printed as a stretch row.
   * - L4
     - At ss_cold the tail fell 8.5 % at -25 mV of input common mode while vtg was still 0.89 V: the five-transistor amplifier's output could not rise above its input pair's source, so its gain collapsed there and the replica drain parted from the main pair's.
     - medium
     - The replica amplifier is a current-mirror OTA whose output reaches about vdda - 0.1 V, and M9/M9R are shorter.
     - Rows tail_hold_low and tail_hold_high (within 5 % at 25 mV each way, every corner, ac bench). The stage bench prints the summing nodes' common-mode excursion in ph2, and the row input_cm_excursion holds it within 12.5 mV, so that twice it lies inside the 25 mV that the tail is shown to hold. Open in the run at cc563cc: at ff_cold and ff_hot the summing switches' charge puts the summing nodes 14 to 18 mV under vcmi (pending list); a development copy of the ac bench (signoff sim, schematic with the extracted core) shows the tail within 5 % over twice that at those corners.
   * - L5
     - Operating points failed at tt sample 4 of trim, 9 of 40 trim_hold runs, loops at ff_hot and insert at ss_cold, all from a guess made at tt.
     - high
     - No guess. The reference current is a B source, so ngspice's source stepping ramps the supplies under a steady bias. Offsets are read by continuation along .dc sweeps. The trim decks ramp vdda from zero by a .dc sweep, and every fixture level but the reference current follows vdda. The servo amplifier, open at DC while the fixture holds its reservoir, is held where it is balanced.
     - Every static run of the sign-off, each of which fails on a closure error; in the run at cc563cc every one converged. The ac bench solves the circuit a second time from a differential output of 100 mV and returns by continuation; row second_operating_point holds the two within 10 uV.
   * - L6
     - The README and the pending list gave the gain as 84.0 to 87.7 dB at every corner but ff_hot, where the run gave 76.55 dB at ss_hot.
     - medium
     - The README's results table is written by doc/results_table.py from the run's spec/values.csv, and every pending reason quotes its run.
     - tests/test_results_table.py: a known table, the worst picked in both orders, a missing file, a missing header and garbled lines, which fail.
   * - L7
     - With the guess, the static solve read a -5 mV inserted offset as -4.9405 mV.
     - medium
     - The insert bench reads each offset as the change along a .dc sweep from the operating point, with reltol 1e-4 and vntol 1e-7.
     - Rows offset_reading_pos and offset_reading_neg, tightened to 0.01 mV.
   * - L8
     - The start-up bench held vcm at 0.6 V while the supplies ramped, and CI stopped when Icarus was missing.
     - low
     - vcm ramps with the supplies in the start-up bench. .ci/run installs iverilog from the distribution where it is missing. The ADC's power-on reset holds rst_n low until the supplies are up, which the README asks of the user; released earlier, the co-simulation of the phase generator stopped at ss_cold.
     - The startup row at every corner; the CI run.
   * - S1
     - At 105 C no fixed-margin vpc held both M1 and M3 at the bottom of the swing.
     - high
     - The tail, M1 and M3 are budgeted together: vpc follows V_DSsat of M1, M3/M4 are twice as wide, and the held input range comes from vtg's ceiling rather than a larger tail V_DS.
     - The swing bench's margins at the 1.0 Vpp points, the gain and function rows at ss_hot and ff_hot, and the crossings.
   * - S2
     - With the CMFB's capacitive division, an open-loop replica with 1.7 mV of sigma on vbl gives 5 to 9 mV of output sigma, so one of eight seeds would likely leave a 10 mV window.
     - high
     - The servo measures the real output common mode, so its own offset sets the accuracy.
     - The row output_cm (the stage bench's common mode 0.2 ns before ph2 falls, within 10 mV of 0.6 V at every corner), the startup row and the row startup_servo_ratio (between 0 and 1, from the start-up bench's ends of ph2), the static and clocked common-mode goals at every corner, and the crossings. In the sign-off run at cc563cc output_cm, the function rows and the common-mode goals are met at every corner. startup_servo_ratio is open at ff_cold and ff_hot, where the servo winds up after the power-on reset and the output common mode overshoots by 8 to 12 mV (pending list).
   * - S3
     - The replica follows I_C, but in ph2 the tail falls with the input common mode, which moves the output common mode by 9 to 21 mV.
     - high
     - As S2: the servo removes what the tail moves.
     - The row output_cm (the stage bench's common mode 0.2 ns before ph2 falls, within 10 mV of 0.6 V at every corner), the startup row and the row startup_servo_ratio (between 0 and 1, from the start-up bench's ends of ph2), the static and clocked common-mode goals at every corner, and the crossings. In the sign-off run at cc563cc output_cm, the function rows and the common-mode goals are met at every corner. startup_servo_ratio is open at ff_cold and ff_hot, where the servo winds up after the power-on reset and the output common mode overshoots by 8 to 12 mV (pending list).

Review of the model, the phase generator's benches and flow, and the trim command
-----------------------------------------------------------------------------------

Once the model, the logic and flow benches, the trim command, the noise estimate and the datasheet's scripts had landed, they were given to a reviewer who had no part in them, with the specification, the architecture and the README. The reviewer showed each finding below by a run in a copy of the project, M3 by reading and M5 by hand calculation. Ten mutants of gs_phases (a phase a state long or early, hold ignored in one state, reset leaving ph2 high, a synchronous reset and others) each failed the logic bench, and the noise method, the plots' worst picks and the 2 um summing switches then being tried were found sound for what they do (the switches were later set back to 8 um, because the static operating points did not converge with them).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - With the SDC's clock named after a port that does not exist (clock for clk), the flow went through with only a warning from the clock tree, every slack read 1e39 ns, and the flow bench passed both slack rows.
     - high
     - The slack report fails when no clock is defined or a register endpoint is unconstrained, and the report reader refuses a slack beyond one clock period.
     - The flow reader's tests (a report with 1e39 must fail); a run of the flow on a copy with the clock port renamed, which fails.
   * - M2
     - The trim command took readings that rose with the code, codes 31 and 32 8 mV apart, a step of the wrong sign and a part beyond the trim range, and printed a code for each with exit status 0. "4_2" was read as 42 mV.
     - medium
     - The command checks that each code moves the offset by 0.3 to 3 steps in the step's direction, bounds --step-mv, stops a part whose best residual is over 0.4 mV, and reads numbers by a strict pattern.
     - tests/test_trim_cli.py, one case for each of these, each of which must fail.
   * - M3
     - The flow's DRC runs the kit's deck with its density rules off, and the README called the layout checked without saying so.
     - low
     - The README and the datasheet name the rule groups left out and say that the chip must run them after its fill.
     - Reading of the README and the datasheet.
   * - M4
     - A slack of -0.00004 ns was printed as -0.0000 and passed a row that asks for no negative slack.
     - low
     - Slacks are printed with enough digits, and a negative sign is kept.
     - The flow reader's tests with -0.0000 and -1e-5.
   * - M5
     - The noise band is taken from the open-loop fixture, where Cf loads each output fully instead of in series with Cs, so the band is about 9 % low and the integrated noise about 4 % low, and the ph2 switches' noise is left out.
     - low
     - Said in the datasheet's noise section, beside the estimate.
     - Reading of the datasheet.
   * - M6
     - The datasheet's noise table dropped a corner that had no run, with no error.
     - low
     - A missing corner is written as no run.
     - tests of doc/datasheet_tables.py with two of five corners.

Two faults were found in our own runs at the same time. The trim procedure's step of -0.38 mV was the design's, while the sign-off run put the simulated step at -0.43 to -0.47 mV, so the first guess missed the best code beyond about 2.7 mV of untrimmed offset; the default is now the simulated -0.45 mV (trim rows; tests/test_trim.py). The settle bench started its slow loops from nothing, so at ss_hot the output common mode was still 60 mV low when the clock was held in ph2 and drifted through the hold, and the transistors' settling there read 22.9 ns against the model's 18.8 ns; the settle bench now starts from the corner's static levels as the stage bench does (rows settling and model_settling).

Review of the landing of the model, the logic and the datasheet, and of power-down
-----------------------------------------------------------------------------------

The landing that closed the corners, drew the core and brought the model, the logic and the datasheet was read as netlists, decks, the layout and waveforms, and its sign-off run was repeated in a fresh clone at 57f9fe5. The plan for power-down, the servo's hold and the summing switches was then given to a reviewer who had no part in it, and each fault below was shown by single-device or single-block ngspice runs on the kit's models. The noise finding of that review is handled on its own and is not listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The crossings' record held three misses that CI never printed (second_operating_point 255.9 uV at ff, 1.08 V, 105 C with slow passives, startup_servo_ratio 1.442 and -0.120 at two other crossings), and the pending list held none of them.
     - medium
     - Each figure not met at a crossing stands on signoff/pending under a key of the project's own (crossings:CROSSING:ROW), with its figure and run, until make crossings shows it met.
     - doc/crossings.md against signoff/pending, read at each run of make crossings.
   * - V2
     - 2 um summing switches broke the static operating point of ac, insert and model at ss_cold, cmrr at ss_hot sample 1 and trim_hold at ss_cold sample 2, because only the trim decks brought the circuit up by a supply ramp.
     - high
     - Every static deck brings the fixture up by a .dc ramp of vdda and hands the last point over as nodesets before its .op (benches/fixtures/supply_ramp.sp). A ramp that stops short or a point that is not a DC solution fails the run. The static start of the clocked benches keeps its operating point from nothing, because d_cosim starts Icarus at every analysis and Icarus runs only once in a process, so no .dc can come before the transient (note "A supply ramp for the clocked benches' static start").
     - Every static run at every corner and sample in the sign-off run; second_operating_point at every corner and at the crossings.
   * - V3
     - Nothing showed where the 1.57 mW at tt goes beyond the core's tail.
     - low
     - The ac bench prints the vdda current of each block, and the datasheet gives power by block at tt.
     - The ac bench's printed currents at tt, in the datasheet's power table.
   * - V5
     - Nothing stated what a user's references may be. The stage's static start found no operating point at ff_hot with vcm at 0.64 V.
     - medium
     - make references runs the stage, settle and ac benches with the reference current at 8 and 12 uA and vcm at 0.56 and 0.64 V, at tt and ff_hot. The datasheet's operating conditions give the tolerances from that run.
     - make references (outside CI), recorded in doc/references.md.
   * - P1
     - A plain NMOS summing switch at ss_cold, where vcmi is 0.49 V, is either too slow (4.9 kOhm at 4 um) or injects as much charge as the boosted 8 um switch (about 10 um).
     - high
     - The boosted switch stays, with a 2 um pass device, and every sampling switch is sized at ss_cold with that corner's vcmi.
     - input_cm_excursion and the function rows at every corner.
   * - P2
     - The servo's reservoir leaks away in power-down (60 to 75 mV/us at ff_hot), so a wake-up after a 1 us power-down is better than one after a real burst gap.
     - high
     - The wake bench starts from the operating point solved with pd high, a power-down of any length, and the wake-up row allows 2 us at every corner.
     - wake_up_time at every corner, wake_up_time_mismatch with two seeds at tt (the fewest that a sampled row takes), and the wake bench in make crossings.
   * - P3
     - Clamping the bias gates to the rails left gs_boost_n's tail mirror 0.33 to 0.35 us from 90 % after pd fell, so the common mode settled near conversion 16, after a fixed 8-conversion servo hold.
     - high
     - Series switches cut the branch currents where a mirror gate is large, and the slow mirrors get a start-up kick after pd falls. The hold count is 8. The wake bench showed the CMFB moving for 13 conversions after an unbounded power-down at ff_hot, but a hold of 13 left the stage bench's output common mode at 0.584 V at ss_hot, and the servo's ratio missed at the ff corners with either count.
     - wake_up_time at every corner; wake_servo_ratio and startup_servo_ratio, both open at ff_cold and ff_hot on the pending list.
   * - P4
     - An ideal reference current sunk to vss in power-down makes the power-down row read 10 uA, and reading only the IP's pin hides what the reference source spends.
     - medium
     - The reference branch opens in power-down, so the source saturates at its own rail. Every fixture models the source as a kit PMOS mirror from vdda, and the power-down current counts it.
     - pd_current at tt and pd_current_all at every corner; the planted fault with the reference switch's gate on vdda.
   * - P5
     - A servo held by setting its plates to vcm still integrates its own pair's offset onto the reservoir, about 14 mV at 3 sigma in 8 held conversions at 105 C.
     - medium
     - The hold steers the servo pair's tail current to vss, so the integrator receives nothing and the reservoir keeps its charge.
     - wake_up_time_mismatch at tt; the logic bench's hold cases.
   * - P6
     - The documents called ss_cold the swing's worst corner, and the stage bench's excursion steady operation's.
     - low
     - They now give the smaller swing hot at low supply, and the ph2 spike past 12.5 mV at ss_hot.
     - None (documents).
