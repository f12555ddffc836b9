# gonfalon-swing datasheet

gonfalon-swing is a fully differential, gain-boosted telescopic OTA for IHP SG13G2 on sg13_lv
devices at 1.2 V. It is the residue amplifier of a pipeline ADC stage and drives a gain-of-2
switched-capacitor stage (Cs 1 pF, Cf 0.5 pF and 1 pF of next-stage load per side) at 16 MS/s. It
gives at least 1.0 Vpp of differential swing from a 1.2 V supply, where a plain telescopic core
would have none left.

The tail (M9) and the PMOS loads (M7/M8) run deep in the linear region, each with well under
0.1 V across it, so their saturation voltages are given back to the output. Two gain-boost
amplifiers restore the output resistance that the linear devices take away. A replica of the
input pair on its own linear tail, with a small feedback amplifier, sets the tail gate so that the
tail current holds when the input common mode moves. A switched-capacitor CMFB sets the output
common mode to 0.6 V, and a 6-bit steered current trim cancels the input offset in production.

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
  gs_bias: ibias (10 uA) -> vpl, vcmi, the branch currents, and vpc
  gs_cm_servo: vbl for the CMFB, trimmed by a servo on the sampled output common mode
  clk, rst_n, pd -> gs_phases -> gs_clock_drivers -> ph1, ph1e, ph2 and complements,
           pd to every analog block and servo_hold to gs_cm_servo
```

The core is drawn by a klayout.db script with the input pair, the tail and the replica devices in
a common-centroid cross-quad. Every figure below simulates the drawn core's extraction
(capacitance only) with the other blocks as schematics.

![gs_core as drawn](gs_core.png)

The phase generator gs_phases is placed and routed by the kit's stock OpenROAD flow, and its DRC
runs the kit's full deck with the density rules off. These are the global Activ, GatPoly, Metal1
to Metal5, TopMetal and LBE density rules and the 800 um tile coverage rules (AFil.g/g1,
AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d, LBE.i). They apply
to a chip after its fill, so the chip that places the IP must run them.

## Pins

The top level is the subcircuit gonfalon_swing.

| pin | direction | description |
|---|---|---|
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | supply of the phase generator and the clock drivers, at the level of vdda |
| vss | supply | ground |
| inp, inn | input | OTA inputs, at vcmi while the stage samples |
| outp, outn | output | OTA outputs, common mode 0.6 V |
| vcm | input | 0.6 V output common-mode reference from the ADC's reference buffer |
| vcmi | output | input common-mode level for the stage's summing-node switches |
| ibias | input | 10 uA reference current, sourced into the IP |
| clk | input | 256 MHz phase clock, 16 cycles a conversion |
| rst_n | input | reset of the phase generator, active low |
| hold | input | stops the phase counter in its present state while high |
| pd | input | power-down, active high at vddd levels (see Power-down) |
| trim0 to trim5 | input | offset trim code, offset binary at vddd levels |
| ph1, ph1e, ph2 | output | sample, early sample and amplify phases for the stage's switches |
| ph1_n, ph1e_n, ph2_n | output | their complements |

## Operating conditions

| condition | value |
|---|---|
| supply vdda, vddd | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -20 to 105 C |
| reference current | 10 uA, 8 to 12 uA tested (see below) |
| vcm | 0.6 V; 0.56 and 0.64 V tested, see below |
| clock | 256 MHz, so 16 MS/s and an amplify phase of 27.3 ns |
| load per side | 1 pF, plus Cs 1 pF and Cf 0.5 pF of the gain-of-2 stage |
| input common mode | vcmi, within 12.5 mV in the amplify phase |
| summing-node switches | gs_bootstrap_switch with a 2 um pass device, about 1.6 fC each as it opens |

The input common-mode range assumes the stage's summing-node switches of the table, which put
about 1.6 fC each on the summing nodes as they open (1.63 fC at 0.49 V and 1.52 fC at 0.35 V with
the ss_cold models, switch bench). The summing nodes' common mode then moves in the amplify phase
by the figures of row input_cm_excursion in the results below, which must stay inside the 12.5 mV
over which the tail current is held. These figures come from the stage bench's short record after
a static start. In steady operation each full-scale conversion adds a common-mode spike of under a
nanosecond on the summing nodes at the start of ph2, which goes past 12.5 mV at ss_hot. The tail
rows hold the tail current within 5 % over twice that range. Larger switches inject more and can
take the excursion further past it.

The user's references were moved one at a time in copies of the fixtures, with the stage's input
held at 0.6 V common mode, and the stage, settle and ac benches run at tt and ff_hot (make
references at dfd9b48, extracted core, recorded in doc/references.md). With the reference current
at 8 or 12 uA every row of those benches is met, except input_cm_excursion at 12 uA and ff_hot
(12.75 mV against 12.5 mV). The reference current may therefore lie between 8 and 12 uA, with
that one margin lost at the fast hot corner. vcm has no such tolerance. The output common mode
follows vcm (0.558 V and 0.640 V at tt), and through Cf the summing nodes move with it, by 22 to
33 mV in the amplify phase, past the 12.5 mV over which the tail current is held. The stage then
still settles and meets its error rows. An ADC whose vcm can be 40 mV from 0.6 V must move the
stage's input common mode with it, and these cases stand on the pending list.

The ADC must hold rst_n low until both supplies are up. The clock may run during the ramp. The
phase generator starts at the first clock after rst_n rises, and the output common mode and the
tail current then settle within 5 us of the start of the supply ramp.

The sign-off corners are these:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -20 C | worst case |
| ss_hot | slow | 1.08 V | 105 C | worst case |
| ff_cold | fast | 1.32 V | -20 C | best case |
| ff_hot | fast | 1.32 V | 105 C | best case |

## Results at every corner

Each row's limit is the specification's. Every value in this section and the next is from the
transistors, with the drawn core's extraction and the other blocks as schematics, although
signoff's values.csv names the schematic for every row of a configuration of kind models. Figures
of the model are kept apart in their own section. A row that is missed or has no value is listed
with its reason in the pending list of the sign-off configuration, and the README's Results
section says the same in short. "no value" marks a corner where the row binds but the run gave no
figure, and an empty cell a corner where the row does not apply.

<!-- generated: corners begin -->
Generated by doc/datasheet_tables.py from sign-off run at 8958e84 (bash .ci/run, 2026-12-25, extracted core); do not edit by hand.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain | at least 75 dB | 87.05 | 88.97 | 80.89 | 90.13 | 81.69 |
| ugf | at least 200 MHz | 382.1 | 385.3 | 277 | 492.9 | 364.1 |
| phase_margin | at least 60 deg | 92.31 | 90.86 | 97 | 88.26 | 93.16 |
| swing | at least 1 Vpp |  | 1.397 |  |  |  |
| settling | at most 25 ns | 11.76 | 12.89 | 17.9 | 8.649 | 13.39 |
| function_tt | at most 0.1 % FS | 0.002632 |  |  |  |  |
| function | at most 0.2 % FS | 0.002632 | 0.007822 | 0.01319 | 0.009796 | 0.02191 |
| power | at most 4.5 mW | 1.566 |  |  |  |  |
| cmfb_stability | at least 45 deg | 81.95 | 82.3 | 82.98 | 81.21 | 82.44 |
| boost_n_stability | at least 45 deg | 64.7 | 59.07 | 76.91 | 57.99 | 76.18 |
| boost_n_cm_stability | at least 45 deg | 71.23 | 67.02 | 80.89 | 64.76 | 78.21 |
| boost_p_stability | at least 45 deg | 71.44 | 70 | 73.57 | 70.08 | 73.12 |
| boost_p_cm_stability | at least 45 deg | 74.33 | 74.77 | 76.47 | 72.27 | 73.74 |
| replica_stability | at least 45 deg | 80.28 | 78.36 | 80.1 | 78.89 | 82.74 |
| startup | at most 5 us | 1.996 | 2.371 | 2.559 | 1.809 | 1.934 |
| logic_bench | at most 0 | 0 |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |
| setup_slack | at least 0 ns | 1.281 |  |  |  |  |
| hold_slack | at least 0 ns | 0.1299 |  |  |  |  |
| route_violations | at most 0 | 0 |  |  |  |  |
| second_operating_point | at most 10 uV | 0.05731 | 0.07082 | 0.09052 | 0.05716 | 0.07675 |
| offset_reading_pos | 4.99 to 5.01 mV | 5 | 5 | 5 | 5 | 5 |
| offset_reading_neg | -5.01 to -4.99 mV | -5 | -5 | -5 | -5 | -5 |
| pair_margin | at least 30 mV | 58.52 | 58.54 | 51.58 | 62.01 | 55.5 |
| cascode_margin | at least 30 mV | 223 | 275.6 | 168.2 | 250.4 | 147.4 |
| tail_hold_low | -5 to 5 % | -0.4262 | -1.939 | -0.2219 | -0.7171 | -0.008328 |
| tail_hold_high | -5 to 5 % | 0.05258 | 0.3368 | 0.1152 | -0.09704 | -0.07851 |
| input_cm_excursion | at most 12.5 mV | 8.345 | 7.127 | 9.566 | 11.3 | 10.62 |
| output_cm | 0.59 to 0.61 V | 0.5995 | 0.5975 | 0.5956 | 0.6012 | 0.5985 |
| startup_servo_ratio | 0 to 1 | 0.6117 | 0.7896 | 0.7468 | 1.288 | 1.94 |
<!-- generated: corners end -->

## Power by block

The ac bench reads the vdda current of every device that touches vdda in each block at the static
operating point. gs_core is extracted, so its share is the total less the other blocks and the
reference source's output device (10 uA). That share also carries the trim DAC's sinks, about
68 uA at tt, because they draw from ncs_p and ncs_n through M7 and M8. The vddd supply of the
clock drivers and the phase generator is not in this table.

<!-- generated: power begin -->
Generated by doc/datasheet_tables.py from sign-off run at 8958e84 (bash .ci/run, 2026-12-25, extracted core); do not edit by hand.

| block | unit | tt |
|---|---|---|
| gs_core, the tail and the replica pair | uA | 666.1 |
| gs_boost_n | uA | 97.33 |
| gs_boost_p | uA | 79.43 |
| gs_replica_amp | uA | 262.3 |
| gs_cm_servo | uA | 48.39 |
| gs_bias | uA | 122.5 |
| total from vdda | uA | 1286 |
<!-- generated: power end -->

## Results over the mismatch samples

The mismatch rows run eight fixed-seed samples at each corner that they name, and the wake-up row
two at tt. offset_raw and
offset_trimmed are taken at 1.2 V and 27 C. offset_held keeps the code trimmed there and measures
the offset again at each corner.

<!-- generated: mismatch begin -->
Generated by doc/datasheet_tables.py from sign-off run at 8958e84 (bash .ci/run, 2026-12-25, extracted core); do not edit by hand.

| row | limit | samples | lowest | highest | worst at |
|---|---|---|---|---|---|
| cmrr | at least 55 dB | 40 | 61.73 | 100.7 | ss_hot sample 4 |
| cmrr_dc | at least 70 dB | 40 | 62.27 | 91.44 | ff_hot sample 1 |
| offset_trimmed | -0.4 to 0.4 mV | 8 | -0.06839 | 0.2101 | tt sample 3 |
| offset_raw | -12 to 12 mV | 8 | -2.827 | 4.008 | tt sample 1 |
| offset_held | -2 to 2 mV | 40 | -0.5958 | 0.6809 | ff_hot sample 4 |
| trim_range_low | at least 12 mV | 40 | 13.18 | 14.82 | ss_cold sample 2 |
| trim_range_high | at most -12 mV | 40 | -14.79 | -13.19 | ss_cold sample 2 |
| wake_up_time_mismatch | at most 2 us | 2 | 0.9344 | 0.997 | tt sample 1 |
<!-- generated: mismatch end -->

## Plots

The plots are drawn by doc/plots.py from the run folders of one run, and each names its run in
its title. The noise bench has no row, so a sign-off run leaves it out, and its plot comes from a
run of `make noise` at 742bc09, on the circuit of the sign-off run at cc563cc, before power-down
and the 2 um summing switches. make noise was not run again on the present circuit, so the noise
plot and the Noise section below are from that earlier circuit. Every other plot comes from the
sign-off run at 8958e84.

The open-loop gain and phase are shown at tt and at the corner with the lowest unity-gain
frequency. The response falls at 20 dB a decade through 0 dB, and the non-dominant poles sit well
above the crossing.

![open-loop gain and phase](plots/open_loop.png)

The settling plot shows the stage's differential output against its own final value after the
-0.125 to +0.125 V input step, with the 0.1 % band dashed, at tt and at the slowest corner.

![settling](plots/settling.png)

The incremental gain is the slope of a .dc sweep of the differential output at ss_cold, the
corner at which the specification gives the swing. The swing is the span over which it stays at
or above 60 dB. The swing is smaller hot at low supply: 1.184 Vpp at ff, 1.08 V, 105 C with slow
passives and 1.186 Vpp with fast (make crossings at 39b8346, schematic with the extracted core,
doc/crossings.md).

![incremental gain over the swing](plots/swing.png)

![CMRR and offset over the mismatch samples](plots/mismatch.png)

The start-up plot shows the output common mode and the tail current after a 1 us ramp of both
supplies, at tt and at the slowest corner. The dotted lines mark the start-up instant, from which
every sample at the end of ph2 stays within 10 mV of 0.6 V and 5 % of the final tail current.

![start-up](plots/startup.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
the clocked stage is an estimate from .noise. The noise bench holds the IP in the amplify phase in
the static fixture of the ac bench and takes the differential input-referred noise of the OTA
with .noise. We integrate it from 18 Hz to the noise bandwidth of the closed loop,
f_n = (pi/2) beta UGF, where beta = Cf / (Cs + Cf + Cp) is about 0.31. Cp is the summing node's
wire and the gate of M1, and UGF is the bench's own open-loop crossing with the stage load. The
OTA's noise reaches the stage output with the noise gain 1/beta.

The band is an underestimate. The open-loop fixture loads each output with the whole of Cf
(0.5 pF), while in the closed loop the output sees Cf in series with Cs + Cp, which is smaller. By
hand this puts the band about 9 % low and the integrated OTA noise about 4 % low in rms. The noise
of the ph2 return switches, which connect Cs to vcm in the amplify phase, is also left out. By hand
it is small against the OTA's.

Opening the summing switch at the end of ph1e samples a charge of kT (Cs + Cf) on each summing
node. In ph2 Cf turns it into kT (Cs + Cf) / Cf^2 of output noise power on each side, so the
differential output carries

    v_ktc^2 = 2 kT (Cs + Cf) / Cf^2

which is 223 uV rms at 27 C. The bench takes kT from the noise of an ideal resistor at the run's
temperature, and checks that the kit's rppd and rhigh resistors give the thermal noise of their
resistance (4kTR within 10 %, at 1 MHz). It names the sparse solver, because KLU breaks .noise in
this ngspice. The total is the root sum of squares of the two at the stage output, and is also
given referred to the stage's input (divided by 2). A corner that the noise run did not reach is
marked "no run" in the table.

<!-- generated: noise begin -->
Generated by doc/datasheet_tables.py from make noise at 742bc09 (signoff sim of the noise bench at every corner, 2026-12-24, extracted core; the circuit is that of cc563cc); do not edit by hand.

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| input-referred density at 10 MHz | nV/rtHz | 12.36 | 9.57 | 21.17 | 8.588 | 18.62 |
| band edge, pi/2 beta UGF | MHz | 183.1 | 185 | 133.5 | 234.6 | 174.1 |
| OTA noise over the band, at its input | uV rms | 230.7 | 179.9 | 310.4 | 193.8 | 327.6 |
| OTA noise at the stage output | uV rms | 753.3 | 588 | 1009 | 636.2 | 1069 |
| sampled kT/C at the stage output | uV rms | 223 | 204.8 | 250.3 | 204.8 | 250.3 |
| total at the stage output | uV rms | 785.6 | 622.7 | 1040 | 668.4 | 1098 |
| total referred to the stage input | uV rms | 392.8 | 311.3 | 520 | 334.2 | 549.2 |
<!-- generated: noise end -->

Above 1 MHz the OTA's noise comes mostly from the gain-boost amplifier across the PMOS cascodes
(gs_boost_n), whose output drives the gates of M5/M6. With M7/M8 linear, the cascodes' sources
see a low resistance, so noise at their gates reaches the output as current. A copy of the tt
noise bench with ngspice's per-device summary at 10 MHz gave 398 nV/rtHz at the differential
output, of which gs_boost_n makes 86 % of the power (its folded-cascode PMOS and input pair
first), the core 12 % and gs_boost_p 2 %. Below a few hundred kHz flicker noise takes over, and
there it acts as a slowly moving offset.

![input-referred noise density](plots/noise.png)

## Model parameters by corner

The Verilog-A model (model/gs_ota.va) takes its parameters from block simulations of the
transistors at each corner, made by the model bench in the same run, and none is typed in. The
rows model_settling and thd come from the run's values.csv, and the parameters from the model
bench's own log at each corner. The THD record is 32 conversions with 7 input cycles (3.5 MHz at
16 MS/s, 1 Vpp differential output), one sample 0.2 ns before each fall of ph2, with a rectangular
window, since the record is coherent, and harmonics 2 to 9.

<!-- generated: model begin -->
Generated by doc/datasheet_tables.py from sign-off run at 8958e84 (bash .ci/run, 2026-12-25, extracted core); do not edit by hand.

| row | figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| model_settling | model.settle_error_pct | % | 7.541 | 0.03711 | 5.561 | 8.14 | 7.025 |
| thd | model.thd_db | dB | -86.39 | -88.41 | -87.44 | -101.5 | -96.08 |

| parameter | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC gain | dB | 87.05 | 88.97 | 80.89 | 90.13 | 81.69 |
| transconductance | mS | 4.813 | 4.968 | 3.827 | 5.702 | 4.308 |
| tail current, the slew limit | uA | 598 | 531.3 | 562.5 | 644.1 | 660 |
| dominant pole | kHz | 14.13 | 11.43 | 19.58 | 13.3 | 23.38 |
| non-dominant pole | MHz | 2502 | 2457 | 2208 | 2887 | 2473 |
| gain-boost doublet, zero | MHz | 421 | 402 | 262.9 | 567.5 | 308.4 |
| gain-boost doublet, pole | MHz | 606.7 | 552 | 413.6 | 751.2 | 465.2 |
| compression knee, differential output | V | 0.58 | 0.5304 | 0.4389 | 0.6172 | 0.4841 |
| compression order |  | 3.283 | 2.673 | 2.386 | 4.335 | 3.377 |
| input offset at code 32 | mV | 0.216 | 0.175 | 0.2548 | 0.1956 | 0.2806 |
| trim step | mV | 0.4502 | 0.3718 | 0.5463 | 0.4039 | 0.581 |
| input capacitance | fF | 102.5 | 104 | 95.79 | 111.3 | 102.5 |
| output capacitance | fF | 1037 | 959.5 | 1303 | 888.3 | 1176 |
| UGF with the stage load, transistors | MHz | 381 | 384.3 | 276.6 | 492.1 | 363.3 |
| UGF with the stage load, model | MHz | 356 | 357.4 | 256 | 463.4 | 337.8 |
| 0.1 % settling, transistors | ns | 11.76 | 12.89 | 17.9 | 8.65 | 13.39 |
| 0.1 % settling, model | ns | 12.64 | 12.89 | 18.89 | 9.354 | 14.34 |
| THD, 1 Vpp out, 32 conversions, 7 cycles | dB | -86.39 | -88.41 | -87.44 | -101.5 | -96.08 |
| supply current in power-down | uA | 0.3081 | 0.2592 | 0.3878 | 0.2758 | 1.148 |
| wake-up time constant | us | 1.849 | 2.776 | 3.008 | 1.733 | 2.196 |
| wake-up from power-down, model | us | 0.9996 | not run | not run | not run | not run |
<!-- generated: model end -->

## Power-down

pd powers the IP down between bursts of conversions. It is a vddd-level input, active high, and
it is asynchronous on the way in: gs_phases clears every phase at once, as rst_n does, and lets
go at the first clock edge after pd falls. While pd is high every phase is low, so every switch
of the stage is open.

In the analog blocks pd removes every branch current and forces each off-state. vtg goes to vss,
so the tail M9 and its replica carry nothing, pcg goes to vdda and ncg to vss, so the cascodes
are off whatever the bias nodes do. The boost amplifiers' large mirror gates (several hundred
square microns on a few microamps) are cut off by switches in their sources, not clamped, so they
keep their charge through a short power-down, and the slow mirrors get a start-up kick for about
150 ns after pd falls. The reference branch opens in power-down, so the ADC's reference source is
left without a path and saturates at its own rail. The charge on the CMFB capacitors and on the
servo's reservoir is left on open switches.

After pd falls, gs_phases keeps servo_hold high for a set count of conversions while the CMFB
brings the outputs to vcm. The hold steers the servo amplifier's tail current to vss, so the
reservoir keeps its charge and the servo does not wind up. The same hold follows the release of
rst_n.

The wake-up time is specified from a power-down of any length. The wake bench solves the operating
point with pd high, which is where leakage leaves every node that only charge defines, and then
releases pd. The wake-up is the time from the fall of pd to the first conversion after which the
stage stays within 0.1 % FS of its settled error and its output common mode within 10 mV of
0.6 V. The recover bench powers the settled stage down twice at tt, once with a 30 ns pulse in
the sample phase and once for 1 us from the amplify phase, and gives the recovery from each.

The power-down current counts vdda and vddd together, with the ADC's reference source, and
assumes that the clock is stopped. A running clock at 256 MHz adds the clock input buffer's
switching, about 3.6 uA from vddd at tt.

<!-- generated: powerdown begin -->
Generated by doc/datasheet_tables.py from sign-off run at 8958e84 (bash .ci/run, 2026-12-25, extracted core); do not edit by hand.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| wake_up_time | at most 2 us | 0.997 | 1.497 | 1.622 | 0.9344 | 1.184 |
| wake_servo_ratio | 0 to 1 | 0.5812 | 0.7907 | 0.7509 | 1.454 | 1.71 |
| pulse_recovery | at most 2 us | 0.3091 |  |  |  |  |
| recovery | at most 2 us | 0.6248 |  |  |  |  |
| pd_current | at most 1 uA | 0.3335 |  |  |  |  |
| pd_current_all | none | 0.3335 | 0.2765 | 0.4192 | 0.3127 | 1.808 |
<!-- generated: powerdown end -->

## Offset trim

The trim steers six binary-weighted current sinks (1 to 32 units) between the two NMOS cascode
sources, so its total current and the output common mode do not move with the code. Code 31.5
is zero trim. The design step is -0.38 mV a code, for ±12 mV over the 64 codes, and the units
came out larger. At 1.2 V and 27 C the sign-off run puts codes 0 and 63 at 13.4 to 14.8 mV either
side of zero trim over 40 samples in the five process corners (rows trim_range_low and
trim_range_high), which is a step of -0.43 to -0.47 mV. The step follows the tail current and
M1's I_D/g_m, so it grows by about a quarter from 27 to 105 C.

On the test floor the part runs at 1.2 V and 27 C, and the input offset is measured at codes 31
and 32 first. `python3 -m trim` takes the readings in mV as CODE=MV and prints what to do next:

    $ python3 -m trim 31=4.245 32=3.795
    offset_raw_mv = 4.02
    measure = 39 40 41

The untrimmed offset is the mean of the two, and the three codes around the one that cancels it
are measured next. Given those readings too, it prints the code to program and its residual:

    $ python3 -m trim 31=4.245 32=3.795 39=0.52 40=0.07 41=-0.38
    offset_raw_mv = 4.02
    code = 40
    residual_mv = 0.07

Keeping the best of three makes a DNL of up to one step harmless. --step-mv sets the step of a
characterized lot, from 0.15 to 1 mV in size. The default is -0.45 mV, the simulated step at
tt, 1.2 V and 27 C, and not the design's -0.38 mV. With the design step a part whose real step is
-0.45 mV would miss its best code beyond about 2.7 mV of untrimmed offset and keep more than 0.4 mV
beyond about 3.4 mV. A lot whose measured step differs should be trimmed with its own step.

The command also checks the readings against the step. From code 31 to 32 (the major carry) and
between the three final codes, the offset must move in the step's direction by 0.3 to 3 steps.
Readings that rise where the step falls, a typing slip or a wrong --step-mv would otherwise give a
code far from the best one. If the best residual is over the 0.4 mV allowed after trim, the part
is out of trim, for example when its untrimmed offset is beyond the trim range:

    $ python3 -m trim 31=15 32=14.62 63=3.2 62=3.6
    trim: part out of trim: the best code 63 leaves 3.2 mV, over 0.4 mV (untrimmed offset 14.81 mV)

Every such case stops the command with a message and exit status 1, as does a garbled or missing
reading, a code outside 0 to 63, a reading above 100 mV (railed) or a reading at a code that the
procedure does not ask for. A reading is a plain decimal number (4.21, -0.38 or 3.8e-1).

The sign-off's trim and trim_hold benches run the same procedure on simulated parts without these
checks. They print the code and its residual whatever it is, and the offset_trimmed and
offset_held rows judge them.

## Regenerating

After a sign-off run, the generated sections are filled from its values and a run of
`make noise`:

    python3 -m doc.datasheet_tables build/signoff/gonfalon_swing/spec/values.csv --run "..." \
        --model build/signoff/gonfalon_swing --noise build/noise --noise-run "..."
    python3 -m doc.plots build/signoff/gonfalon_swing --run "..."
