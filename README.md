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
  clk, rst_n -> gs_phases (SystemVerilog) -> gs_clock_drivers -> ph1, ph1e, ph2 and complements
```

The core (gs_core) is drawn by layout/gs_core.py with the kit's PCells: the input pair, the tail
and the replica pair and tail in a common-centroid cross-quad with dummies at the row ends, the
cascodes and loads beside them. Every bench simulates its extraction (capacitance only), with the
other blocks as schematics.

![gs_core as drawn by layout/gs_core.py](doc/gs_core.png)

## Results

RESULTS_TEXT

<!-- results table: begin -->
<!-- results table: end -->

RESULTS_AFTER

## Setting up

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog for the
phase generator's co-simulation, Python 3 with NumPy and pytest, a Python with the klayout module
for the layout (named by $PYTHON_EXE, python3 by default), and `signoff`, the sign-off
command installed on the machine. signoff judges every row of the specification; only a run
whose last line is SIGNOFF PASS is signed off.

The main job, the gain-of-2 stage clocked by gs_phases through the drivers at tt, printing its
figures:

    make stage

The tests (pytest of the product code, then the sign-off of every configuration in signoff/):

    python3 -m pip install numpy pytest && make test

`make layout` draws the core into build/gds/gs_core.gds, and `make picture` renders it into
doc/gs_core.png. `make switch` characterizes the bootstrapped switch at tt, ss_cold and ff_hot.
`make crossings` runs the shortest bench of each block at the crossings of the specification's
ranges (slow process at -20 C with fast passives, fast process at 1.08 V and 105 C with fast and
with slow passives), outside CI, and writes doc/crossings.md from the runs, failures included.
After a sign-off run, `python3 -m doc.results_table build/signoff/gonfalon_swing/spec/values.csv
--run "..." --readme README.md` rewrites the table of the Results section from that run's figures.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the two levels above (gs_analog, gonfalon_swing) |
| rtl/ | gs_phases, the phase generator |
| layout/ | the klayout.db script that draws gs_core, and the script for its picture |
| benches/ | ngspice decks, and in fixtures/ the stage, the static and clocked testbenches |
| measure/, trim/ | post-processing of the benches, and the production trim procedure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the crossings record, the scripts that write both tables, and notes on each design failure met so far |
| tests/ | pytest of the measurements, the trim procedure and the table scripts; planted faults in tests/faults/ |
