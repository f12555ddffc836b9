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

  gs_replica_amp: I_C into rep; its amplifier compares rep with vpc and drives vtg
  gs_bias: ibias (10 uA) -> vpc, vpl, vbl, vcmi and every branch current
  clk, rst_n -> gs_phases (SystemVerilog) -> gs_clock_drivers -> ph1, ph1e, ph2 and complements
```

## Results

Every figure below is from transistor-level schematics (no layout yet), in the sign-off run
`signoff run signoff/gonfalon_swing.toml` of 2026-12-24 on this commit's sources, unless the
row names another run. A row marked open is listed in signoff/pending with its reason.

RESULTS_TABLE

The replica loop holds the tail against the input common mode. The ac bench moves both inputs
from their operating level and prints the tail current:

TAIL_TABLE

CPU time of each bench in that run, one ngspice thread per run, read from the run folders' file
times (8 runs at a time on 8 cores):

CPU_TABLE

## Setting up

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog for the
phase generator's co-simulation, Python 3 with NumPy and pytest, and `signoff`, the sign-off
command installed on the machine. signoff judges every row of the specification; only a run
whose last line is SIGNOFF PASS is signed off.

The main job, the gain-of-2 stage clocked by gs_phases through the drivers at tt, printing its
figures:

    make stage

The tests (pytest of the product code, then the sign-off of every configuration in signoff/):

    python3 -m pip install numpy pytest && make test

`make switch` characterizes the bootstrapped switch at tt, ss_cold and ff_hot, and `make nodeset`
rewrites the initial guess of the static benches from the operating point at tt.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the two levels above (gs_analog, gonfalon_swing) |
| rtl/ | gs_phases, the phase generator |
| benches/ | ngspice decks, and in fixtures/ the stage, the static and clocked testbenches |
| measure/, trim/ | post-processing of the benches, and the production trim procedure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, and notes on each design failure met so far |
