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
  gs_bias: ibias (10 uA) -> vpc, vpl, vcmi and every branch current
  gs_cm_servo: vbl from a replica load, trimmed by a servo on the sampled output common mode
  clk, rst_n -> gs_phases (SystemVerilog) -> gs_clock_drivers -> ph1, ph1e, ph2 and complements
```

## Results

Every figure below comes from the transistor-level schematics (no layout is drawn yet), in the
sign-off run `signoff run signoff/gonfalon_swing.toml` of 2026-12-24 at commit 7f479e7, and the
CI run at commit 59aa57e gave the same figures. Where a row binds at its worst corner or sample, the table gives that worst figure.

| row of the specification | limit | result | where | state |
|---|---|---|---|---|
| DC differential gain | at least 75 dB | 84.0 to 87.7 dB; 67.5 dB at ff_hot | ff_hot | open |
| unity-gain frequency with the stage load | at least 200 MHz | 277.8 MHz | ss_hot | met |
| phase margin with the stage load | at least 60 deg | 86.3 deg | ff_cold | met |
| differential swing, gain at or above 60 dB | at least 1.0 Vpp | 1.194 Vpp | ss_cold | met |
| 0.1 % settling, -0.125 to +0.125 V step | at most 25 ns | 19.47 ns | ss_hot | met |
| stage transfer error at tt | at most 0.1 % FS | 0.0060 % FS | tt | met |
| stage transfer error, every corner | at most 0.2 % FS | 0.72 % FS | ff_hot | open |
| power | at most 4.5 mW | 1.46 mW | tt | met |
| CMRR at 1 MHz, 8 mismatch samples a corner | at least 55 dB | 44.3 dB | ff_hot sample 5 | open |
| offset after trim, 8 samples | within 0.4 mV | -0.31 to +0.30 mV (7 of 8; sample 4 does not converge) | tt | open |
| offset with the trim held, every corner | within 2.0 mV | -1.87 to +2.12 mV (31 of 40 converge) | ff_hot sample 8 | open |
| offset before trim, reported | within 12 mV | -5.20 to +3.42 mV (7 of 8) | tt | stretch |
| trim range at 1.2 V and 27 C, each way | at least 12 mV | 13.7 mV or more (31 of 40) | ss_cold | open |
| phase margins of the CMFB, boost and replica loops | at least 45 deg | 59.9 deg (boost_p, differential) | ff_cold | open at ff_hot |
| start-up | at most 5 us | 1.48 us at tt | tt | open at the other corners |
| reading of a +5 mV and a -5 mV inserted offset | within 0.1 mV | +4.998 to +5.006, -4.940 to -4.999 mV | tt | open at ss_cold |

The sign-off run ends with the rows above that are marked open, and the model, logic and flow rows,
on the pending list (signoff/pending), each with its figure or its reason. The stage bench at tt
settles to an output common mode of 0.595 V, against 0.597 V in the static operating point.

The replica loop holds the tail against the input common mode. The ac bench moves both inputs
from their operating level and prints the tail current:

| input common mode | -50 mV | -25 mV | 0 | +25 mV | +50 mV |
|---|---|---|---|---|---|
| tail current at tt | 437 uA | 563 uA | 592 uA | 594 uA | 595 uA |

Above the operating level the tail moves by 0.6 % over 50 mV. Below it the tail runs out of
V_DS, and vtg rises to 1.12 V at -50 mV, close to the rail, so the held range is about -25 to +50 mV. The
same figures at the other corners are in the ac bench's log.

CPU time of each bench in the CI run (`bash .ci/run` in a fresh clone with an empty HOME, on the
same sources and with the same figures), one ngspice thread per run, read from the run folders'
file times with 8 runs at a time on 8 cores:

| bench | runs | seconds in all | longest run |
|---|---|---|---|
| ac | 5 | 29 | 24 |
| swing | 1 | 11 | 11 |
| cmrr | 40 | 173 | 23 |
| insert | 5 | 67 | 58 |
| trim | 8 | 226 | 62 |
| trim_hold | 40 | 1375 | 86 |
| loops | 5 | 797 | 632 (ff_hot, not converging) |
| settle | 5 | 1284 | 284 |
| stage | 5 | 1593 | 344 |
| startup | 5 | 2419 | 522 |

The whole CI run took 20 min 42 s (133 CPU minutes) and ended SIGNOFF OPEN.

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
doc/gs_core.png. `make switch` characterizes the bootstrapped switch at tt, ss_cold and ff_hot, and `make nodeset`
rewrites the initial guess of the static benches from the operating point at tt.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the two levels above (gs_analog, gonfalon_swing) |
| rtl/ | gs_phases, the phase generator |
| layout/ | the klayout.db script that draws gs_core, and the script for its picture |
| benches/ | ngspice decks, and in fixtures/ the stage, the static and clocked testbenches |
| measure/, trim/ | post-processing of the benches, and the production trim procedure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, and notes on each design failure met so far |
