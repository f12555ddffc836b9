# gonfalon-swing

gonfalon-swing is a fully differential, gain-boosted telescopic OTA for IHP SG13G2 (sg13_lv devices,
1.2 V). It is the residue amplifier of a pipeline ADC stage: it drives a gain-of-2
switched-capacitor stage (Cs 1 pF, Cf 0.5 pF, 1 pF load per side) at 16 MS/s and gives at least
1.0 Vpp differential swing from a 1.2 V supply.

A telescopic core is fast and frugal, but at 1.2 V its tail and cascodes leave no room for the
output. Here the tail (M9) and the PMOS loads (M7/M8) run deep in the linear region, each with
well under 0.1 V across it. Two gain-boost amplifiers restore the output resistance that the
linear devices take away, and a replica of the input pair on its own linear tail, with a small
feedback amplifier, sets the tail gate (vtg) so that the tail current holds as the input common
mode moves.

## Block diagram

```
                          vdda
         vlg ──┬──── M7            M8 ────┐          gs_cmfb: Cc from the outputs, Cr refresh -> vlg
               │     pcs_p         pcs_n  │ <──────  gs_boost_n (ref vpl) drives pcg_p, pcg_n
               │     M5            M6     │
  outn <───────┴──── ●              ● ────┴───────> outp    1 pF + gain-of-2 stage
                     M3            M4
                     ncs_p         ncs_n    <──────  gs_boost_p (ref vpc) drives ncg_p, ncg_n
                     ncs_p         ncs_n    <──────  gs_trim_dac, 6 bits of steered sinks
  inp ────────────── M1            M2 ────────────── inn
                          tail                       M1R/M2R on inp/inn, drains at rep
  vtg ────────────── M9 (linear)                     M9R (linear, same vtg)

  gs_replica_amp: I_C into rep; a current-mirror OTA compares rep with vpc and drives vtg
  gs_bias: ibias (10 uA) -> vpl, vcmi, the branch currents, and vpc from an M1 finger held at
           the edge of saturation on a tail replica
  gs_cm_servo: vbl from a replica finger of M7 fed from I_C and the trim reference, trimmed by a
           servo that samples the output common mode at the end of ph2
  clk, rst_n, pd -> gs_phases (SystemVerilog) -> gs_clock_drivers -> ph1, ph1e, ph2 and complements,
           pd to every analog block and servo_hold to gs_cm_servo
```

The core (gs_core) is drawn by layout/gs_core.py with the kit's PCells: the input pair, the tail
and the replica pair and tail in a common-centroid cross-quad with dummies at the row ends, the
cascodes and loads beside them. Every bench simulates its extraction (capacitance only), with the
other blocks as schematics.

![gs_core as drawn by layout/gs_core.py](doc/gs_core.png)

## Ports and usage

The top level is the subcircuit gonfalon_swing in ip/gonfalon_swing.sp.

| port | direction | description |
|---|---|---|
| vdda, vddd, vss | supply | analog 1.08 to 1.32 V, digital (phase generator and clock drivers) at the same level, ground |
| inp, inn | input | OTA inputs, at vcmi during sampling |
| outp, outn | output | outputs, common mode 0.6 V |
| vcm | input | 0.6 V output common-mode reference, from the ADC's reference buffer |
| vcmi | output | input common-mode level for the stage's sampling switches |
| ibias | input | 10 uA reference current, sourced into the IP |
| clk | input | 256 MHz phase clock (16 x 16 MS/s) |
| rst_n | input | reset of the phase generator, active low |
| hold | input | stops the phase counter in its present state while high |
| pd | input | power-down, active high at vddd levels; asserted at once, released at the next clock |
| trim0 to trim5 | input | offset code, offset binary at vddd levels |
| ph1, ph1e, ph2 and their complements (_n) | output | the stage switches' phases (sample, early sample, amplify) |

The ADC must hold rst_n low until both supplies are up, as its power-on reset does. The clock may
run during the ramp. The phase generator starts at the first clock after rst_n rises, and the
output common mode and the tail then settle within the start-up row's 5 us, counted from the start
of the supply ramp. The start-up bench ramps vdda, vddd and vcm together over 1 us and releases
rst_n at the end of the ramp.

Between bursts of conversions the ADC can raise pd. Every phase goes low at once, every branch
current stops, the reference branch opens so that the ADC's reference source saturates at its own
rail, and the IP and that source draw at most 1 uA at tt with the clock stopped. After pd falls the
stage is within 0.1 % FS and 10 mV of 0.6 V within 2 us at every corner, from a power-down of any
length. The servo on the output common mode is held for the first 8 conversions after rst_n or pd
is released, while the CMFB brings the outputs to vcm. The datasheet's section Power-down gives
the figures by corner.

## Results

The table below is generated from spec/values.csv of the sign-off run `signoff run
signoff/gonfalon_swing.toml` made by `bash .ci/run` in a fresh clone with an empty HOME at commit
8958e84 on 2026-12-25. Every figure simulates the drawn core's extraction (capacitance only) with
the other blocks as schematics; signoff's netlist column names the schematic for every row of a
configuration of kind models. The worst figure of each row is given with where it came from. A
row with no value had at least one run that gave none, and signoff/pending gives its figures and
reason. That run ended SIGNOFF OPEN for gonfalon_swing, with only the rows of the pending list
failing, and SIGNOFF PASS for gs_core.

<!-- results table: begin -->
Generated by doc/results_table.py from the values.csv of sign-off run at 8958e84 (bash .ci/run, 2026-12-25, extracted core); do not edit by hand.

| row | limit | worst figure | where | netlist | state |
|---|---|---|---|---|---|
| gain | at least 75 dB | 80.89 dB (5 values, 80.89 to 90.13) | ss_hot | schematic | met |
| ugf | at least 200 MHz | 277 MHz (5 values, 277 to 492.9) | ss_hot | schematic | met |
| phase_margin | at least 60 deg | 88.26 deg (5 values, 88.26 to 97) | ff_cold | schematic | met |
| swing | at least 1 Vpp | 1.397 Vpp | ss_cold | schematic | met |
| settling | at most 25 ns | 17.9 ns (5 values, 8.649 to 17.9) | ss_hot | schematic | met |
| function_tt | at most 0.1 % FS | 0.002632 % FS | tt | schematic | met |
| function | at most 0.2 % FS | 0.02191 % FS (5 values, 0.002632 to 0.02191) | ff_hot | schematic | met |
| power | at most 4.5 mW | 1.566 mW | tt | schematic | met |
| cmrr | at least 55 dB | 61.73 dB (40 values, 61.73 to 100.7) | ss_hot sample 4 | schematic | met |
| cmrr_dc | at least 70 dB | 62.27 dB (40 values, 62.27 to 91.44) | ff_hot sample 1 | schematic | stretch, missed |
| offset_trimmed | -0.4 to 0.4 mV | 0.2101 mV (8 values, -0.06839 to 0.2101) | tt sample 3 | schematic | met |
| offset_raw | -12 to 12 mV | 4.008 mV (8 values, -2.827 to 4.008) | tt sample 1 | schematic | stretch, met |
| offset_held | -2 to 2 mV | 0.6809 mV (40 values, -0.5958 to 0.6809) | ff_hot sample 4 | schematic | met |
| cmfb_stability | at least 45 deg | 81.21 deg (5 values, 81.21 to 82.98) | ff_cold | schematic | met |
| boost_n_stability | at least 45 deg | 57.99 deg (5 values, 57.99 to 76.91) | ff_cold | schematic | met |
| boost_n_cm_stability | at least 45 deg | 64.76 deg (5 values, 64.76 to 80.89) | ff_cold | schematic | met |
| boost_p_stability | at least 45 deg | 70 deg (5 values, 70 to 73.57) | ss_cold | schematic | met |
| boost_p_cm_stability | at least 45 deg | 72.27 deg (5 values, 72.27 to 76.47) | ff_cold | schematic | met |
| replica_stability | at least 45 deg | 78.36 deg (5 values, 78.36 to 82.74) | ss_cold | schematic | met |
| startup | at most 5 us | 2.559 us (5 values, 1.809 to 2.559) | ss_hot | schematic | met |
| model_settling | at most 15 % | 8.14 % (5 values, 0.03711 to 8.14) | ff_cold | schematic | met |
| thd | at most -62 dB | -86.39 dB (5 values, -101.5 to -86.39) | tt | schematic | stretch, met |
| logic_bench | at most 0 | 0 | tt | schematic | met |
| logic_reset | at most 0 | 0 | tt | schematic | met |
| setup_slack | at least 0 ns | 1.281 ns | tt | configured | met |
| hold_slack | at least 0 ns | 0.1299 ns | tt | configured | met |
| route_violations | at most 0 | 0 | tt | configured | met |
| second_operating_point | at most 10 uV | 0.09052 uV (5 values, 0.05716 to 0.09052) | ss_hot | schematic | met |
| offset_reading_pos | 4.99 to 5.01 mV | 5 mV (5 values, 5 to 5) | ff_hot | schematic | met |
| offset_reading_neg | -5.01 to -4.99 mV | -5 mV (5 values, -5 to -5) | ff_hot | schematic | met |
| pair_margin | at least 30 mV | 51.58 mV (5 values, 51.58 to 62.01) | ss_hot | schematic | met |
| cascode_margin | at least 30 mV | 147.4 mV (5 values, 147.4 to 275.6) | ff_hot | schematic | met |
| tail_hold_low | -5 to 5 % | -1.939 % (5 values, -1.939 to -0.008328) | ss_cold | schematic | met |
| tail_hold_high | -5 to 5 % | 0.3368 % (5 values, -0.09704 to 0.3368) | ss_cold | schematic | met |
| input_cm_excursion | at most 12.5 mV | 11.3 mV (9 values, 7.127 to 11.3) | ff_cold | schematic | met |
| trim_range_low | at least 12 mV | 13.18 mV (40 values, 13.18 to 14.82) | ss_cold sample 2 | schematic | met |
| trim_range_high | at most -12 mV | -13.19 mV (40 values, -14.79 to -13.19) | ss_cold sample 2 | schematic | met |
| static_cm_tt | none | 0.6004 V | tt | schematic | printed |
| clocked_cm_tt | none | 0.5995 V | tt | schematic | printed |
| static_diff_tt | none | -0.216 mV | tt | schematic | printed |
| clocked_diff_tt | none | -0.918 mV | tt | schematic | printed |
| static_cm_ff_hot | none | 0.6008 V | ff_hot | schematic | printed |
| clocked_cm_ff_hot | none | 0.5985 V | ff_hot | schematic | printed |
| static_diff_ff_hot | none | -0.2806 mV | ff_hot | schematic | printed |
| clocked_diff_ff_hot | none | -1.198 mV | ff_hot | schematic | printed |
| static_cm_ss_cold | none | 0.6001 V | ss_cold | schematic | printed |
| clocked_cm_ss_cold | none | 0.5975 V | ss_cold | schematic | printed |
| static_diff_ss_cold | none | -0.175 mV | ss_cold | schematic | printed |
| clocked_diff_ss_cold | none | -0.7671 mV | ss_cold | schematic | printed |
| static_cm_ss_hot | none | 0.6002 V | ss_hot | schematic | printed |
| clocked_cm_ss_hot | none | 0.5956 V | ss_hot | schematic | printed |
| static_diff_ss_hot | none | -0.2548 mV | ss_hot | schematic | printed |
| clocked_diff_ss_hot | none | -1.089 mV | ss_hot | schematic | printed |
| static_cm_ff_cold | none | 0.6006 V | ff_cold | schematic | printed |
| clocked_cm_ff_cold | none | 0.6012 V | ff_cold | schematic | printed |
| static_diff_ff_cold | none | -0.1956 mV | ff_cold | schematic | printed |
| clocked_diff_ff_cold | none | -0.8519 mV | ff_cold | schematic | printed |
| output_cm | 0.59 to 0.61 V | 0.5956 V (5 values, 0.5956 to 0.6012) | ss_hot | schematic | met |
| startup_servo_ratio | 0 to 1 | 1.94 (5 values, 0.6117 to 1.94) | ff_hot | schematic | missed |
| wake_up_time | at most 2 us | 1.622 us (5 values, 0.9344 to 1.622) | ss_hot | schematic | met |
| wake_up_time_mismatch | at most 2 us | 0.997 us (2 values, 0.9344 to 0.997) | tt sample 1 | schematic | met |
| wake_servo_ratio | 0 to 1 | 1.71 (5 values, 0.5812 to 1.71) | ff_hot | schematic | missed |
| pulse_recovery | at most 2 us | 0.3091 us | tt | schematic | met |
| recovery | at most 2 us | 0.6248 us | tt | schematic | met |
| pd_current | at most 1 uA | 0.3335 uA | tt | schematic | met |
| pd_current_all | none | 0.3335 uA (5 values, 0.2765 to 1.808) | tt | schematic | printed |
<!-- results table: end -->

Two rows are open, each on signoff/pending with its figures, reason and recorded attempts. The
servo on the output common mode is held for 8 conversions after rst_n or pd is released, so it
no longer winds up while the CMFB brings the outputs to vcm. Its own approach still swings past
the final value at ff_cold and ff_hot, where its loop gain is highest, so startup_servo_ratio
(1.288 and 1.940) and wake_servo_ratio (1.454 and 1.710) are missed there. The start-up takes
1.81 to 2.56 us and the wake-up 0.93 to 1.62 us at every corner. The summing switches are
bootstrapped 2 um devices, and in the stage bench's record the summing nodes' common mode stays
within 7.1 to 11.3 mV of vcmi in the amplify phase (row input_cm_excursion). Every static deck
brings its fixture up by a supply ramp, and every static operating point converged at every corner
and sample. Every other row is
met, among them the power-down current of 0.334 uA at tt with the clock stopped, the model's
settling within 0.04 to 8.1 % of the transistors', the logic bench and reset test with no failure,
and the routed phase generator with 1.281 ns of setup slack, 0.130 ns of hold slack and no
violation. The four planted faults of this configuration were caught. The drawn core signs off
alone: `signoff run signoff/gs_core.toml` ended SIGNOFF PASS (DRC and LVS clean, the ncs and pcs
poles at 3 GHz or more at every corner, the planted cross-quad fault caught by LVS).

The replica loop holds the tail against the input common mode. The ac bench moves both inputs from
their operating level by continuation, in the same run:

| input common mode | -25 mV | +25 mV |
|---|---|---|
| tail change, worst corner | -1.94 % (ss_cold) | +0.34 % (ss_cold) |

At -50 mV the tail falls by 20 to 34 % at tt and the cold corners, where the tail sits near 29 to
37 mV, and by under 1 % at the hot corners (ac bench's printed sweep in the same run). The stage's
own excursion stays within 12.5 mV in the stage bench's record after a static start (row
input_cm_excursion). In steady operation a common-mode spike of under a nanosecond at the start of
ph2, after each full-scale conversion, goes past 12.5 mV at ss_hot. The crossings of the
specification's ranges are in doc/crossings.md, and the tolerances of the user's references in
doc/references.md.

Time of each bench in that run, read from the run folders' file times (the wall time of each run,
with one ngspice thread a run and signoff running several at a time on 8 cores):

| bench | runs | seconds in all | longest run |
|---|---|---|---|
| ac | 5 | 130 | 36 |
| swing | 1 | 21 | 21 |
| insert | 5 | 55 | 17 |
| loops | 5 | 191 | 48 |
| cmrr | 40 | 488 | 19 |
| trim | 8 | 327 | 44 |
| trim_hold | 40 | 2296 | 73 |
| settle | 5 | 875 | 192 |
| stage | 5 | 1039 | 215 |
| startup | 5 | 2844 | 591 |
| wake | 7 | 3936 | 645 |
| recover | 1 | 810 | 810 |
| pd_current | 5 | 118 | 30 |
| model | 5 | 1792 | 419 |
| logic | 1 | 95 | 95 |
| flow | 1 | 87 | 87 |

The whole CI run took 38 min 52 s, and 235.6 CPU minutes by the shell's time (user and system,
the tests, the fault runs and the layout sign-off included). make crossings ran alongside it for
about its last ten minutes. That is over the 30-minute aim and over the 200 CPU minutes that a
2-core machine allows in 120 minutes, so on such a machine CI would not be sure to end in time.
The wake, recover and model benches of power-down and the supply ramp in every trim deck added the
time, and doc/notes/ci-cpu-time.md says where it can be won back. The clocked benches run at
ngspice's default trtol of 7, which ngspice lowers to 1 whenever XSPICE devices are present; the
note on the start-up bench's CPU time compares both.

## The Verilog-A model

model/gs_ota.va models the whole of gs_analog but the clock drivers: the input pair as a tanh
limited by the tail current, a differential output resistance for the DC gain, the dominant pole
from that resistance and the load, a non-dominant pole and the gain-boost doublet, gain
compression toward the ends of the swing, the input and output capacitances, the offset and the
trim code's step, vcmi and the ibias input. The output common mode is held at vcm by an ideal,
stiff loop: the CMFB, the servo and the load gates are not modelled. `make model` compiles it with
OpenVAF into build/model/gs_ota.osdi. model/gs_analog_model.sp wraps it with the real clock
drivers in a subcircuit with the ports of gs_analog, so that a deck can define gs_analog as the
model and run the clocked fixtures unchanged.

The model bench (python3 -m model.bench) extracts every parameter at its corner from the
transistors (.op, .dc and .ac runs of the static fixture), fits the open-loop response, and then
runs the settle deck with the model and with the transistors. It also records the THD of the stage
with the model from a coherent record: 32 conversions, 7 input cycles (3.5 MHz, 1 Vpp differential
out), one sample 0.2 ns before every fall of ph2, rectangular window, harmonics 2 to 9. The record
runs at ngspice's default reltol with a 500 ps step cap, which gave a distortion floor near -86 dB
at tt with the model (-109 dB at reltol 1e-4 and 200 ps, at twice the CPU time; signoff sim, model
bench at tt, in development).

The parameters that the model bench extracted at each corner in the sign-off run, with the
model's and the transistors' settling times and the THD, are in the datasheet's section Model
parameters by corner, generated from that run. The row model_settling takes the magnitude of the
error. The settle deck starts its slow loops from the corner's static levels, and the model's run
of it leaves that start out, because the model holds its output common mode ideally.

The model takes pd from the clock drivers. An internal activity node follows pd with a first-order
lag, falling within a few nanoseconds and recovering with the time constant tau_wake once pd
falls. Every drive of the outputs and bias ports scales with the activity, so in power-down the
outputs, vcmi and ibias are released to weak pulls to vss and the supply current falls to ipd.
Neither parameter is extracted. Both are fitted to the transistors' wake and pd_current benches at
each corner by model/power_down_table.py and kept in model/power_down_by_corner.csv, which the
model bench reads at its corner and fails without. At tt the bench then runs the stage with the
model from an operating point solved with pd high, releases pd at 20 ns, and prints the model's
wake-up time (model_wake_us, measured as in the wake bench) and its supply current over the last
10 ns of power-down (model_pd_supply_ua). The other corners print only their tau_wake and ipd,
because the model's wake record grows with tau_wake to 5.7 us at ss_hot and would cost the
sign-off run several CPU minutes a corner. The model's wake-up moves in whole conversions of
62.5 ns.

## Setting up

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog for the
phase generator's co-simulation, Python 3 with NumPy, pytest and matplotlib, OpenVAF for the Verilog-A model, a Python with the klayout module
for the layout (named by $PYTHON_EXE, python3 by default), and `signoff`, the sign-off
command installed on the machine. The phase generator goes through the kit's stock OpenROAD flow
(ORFS under $FLOW_HOME, /opt/orfs/flow by default) with Yosys, OpenROAD and KLayout. signoff judges every row of the specification; only a run
whose last line is SIGNOFF PASS is signed off.

The main job, the gain-of-2 stage clocked by gs_phases through the drivers at tt, printing its
figures:

    make stage

The tests (pytest of the product code, then the sign-off of every configuration in signoff/):

    python3 -m pip install numpy pytest matplotlib && make test

On the test floor, `python3 -m trim 31=4.245 32=3.795` takes the input offsets measured at codes 31
and 32 (in mV) and prints the codes to measure next, and given those readings too it prints the
code to program and its residual. It stops with exit status 1 when the readings do not follow the
trim step or the best residual is over 0.4 mV. The datasheet's Offset trim section shows an example.

`make flow` takes gs_phases from RTL to a routed layout in build/flow and prints its worst setup
and hold slack over the slow and fast corners and its violations (DRC, detailed routing and
antenna). The DRC runs the kit's full deck (sg13g2_maximal) with its density rules off, that is
the global density rules (AFil.g/g1, GFil.g, M1.j/k to M5.j/k, TM1.c/d, TM2.c/d, LBE.i) and the
800 um tile rules (AFil.g2/g3, M1Fil.h/k to M5Fil.h/k). They apply to a chip after its fill, not
to a 100 um block, so the chip that places gs_phases must run them. `make logic` runs the logic
bench: the self-checking Icarus testbench and the reset test, each on the RTL and on the routed
netlist, and the gain-of-2 stage around the OTA's Verilog-A model clocked by gs_phases in ngspice.

`make layout` draws the core into build/gds/gs_core.gds, and `make picture` renders it into
doc/gs_core.png. `make switch` characterizes the bootstrapped switch at tt, ss_cold and ff_hot.
`make crossings` runs the shortest bench of each block at the crossings of the specification's
ranges (slow process at -20 C with fast passives, fast process at 1.08 V and 105 C with fast and
with slow passives), outside CI, and writes doc/crossings.md from the runs, failures included.
`make references` runs the stage, settle and ac benches at tt and ff_hot with the reference
current at 8 and 12 uA and with vcm at 0.56 and 0.64 V, outside CI, and writes doc/references.md.
`make noise` runs the noise estimate at every corner into build/noise. It has no row, so a
sign-off run leaves it out. After a sign-off run, `python3 -m doc.datasheet_tables` fills the
generated tables of doc/datasheet.md from its values.csv and a noise run, and `python3 -m
doc.plots` draws the datasheet's plots into doc/plots from its run folders.
After a sign-off run, `python3 -m doc.results_table build/signoff/gonfalon_swing/spec/values.csv
--run "..." --readme README.md` rewrites the table of the Results section from that run's figures.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the two levels above (gs_analog, gonfalon_swing) |
| rtl/ | gs_phases, the phase generator |
| flow/ | the ORFS configuration, constraints and run script of gs_phases |
| logic/ | the logic and flow benches: Icarus runs, the model run's measurement and the flow's report reader |
| layout/ | the klayout.db script that draws gs_core, and the script for its picture |
| benches/ | ngspice decks, and in fixtures/ the stage, the static and clocked testbenches |
| measure/, trim/ | post-processing of the benches, and the production trim procedure and its command |
| model/ | the Verilog-A model of the OTA, its subcircuit, the model bench with its extraction and THD, and the power-down table by corner with its generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the crossings and references records, the scripts that write their tables and plots, and notes on each design failure met so far |
| tests/ | pytest of the measurements, the trim procedure and its command, the logic and flow readers, and the table and plot scripts; the SystemVerilog testbenches in tests/logic/; planted faults in tests/faults/ |
