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
| reference current | 10 uA |
| clock | 256 MHz, so 16 MS/s and an amplify phase of 27.3 ns |
| load per side | 1 pF, plus Cs 1 pF and Cf 0.5 pF of the gain-of-2 stage |
| input common mode | vcmi, within 12.5 mV in the amplify phase |
| summing-node switches | gs_bootstrap_switch with a 2 um pass device, about 1.6 fC each as it opens |

The input common-mode range assumes the stage's summing-node switches of the table, which put
about 1.6 fC each on the summing nodes as they open (1.63 fC at 0.49 V and 1.52 fC at 0.35 V with
the ss_cold models, switch bench). The summing nodes' common mode then moves in the amplify phase
by the figures of row input_cm_excursion in the results below, which must stay inside the 12.5 mV
over which the tail current is held. Larger switches inject more and can take it past that range.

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
Generated by doc/datasheet_tables.py from sign-off run at cc563cc (bash .ci/run, 2026-12-24, extracted core); do not edit by hand.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain | at least 75 dB | 87.13 | 89.1 | 81.05 | 90.19 | 81.86 |
| ugf | at least 200 MHz | 380.7 | 384.9 | 276.3 | 490.3 | 361.8 |
| phase_margin | at least 60 deg | 92.41 | 90.94 | 97.13 | 88.33 | 93.26 |
| swing | at least 1 Vpp |  | 1.395 |  |  |  |
| settling | at most 25 ns | 11.8 | 13.04 | 17.96 | 8.621 | 13.39 |
| function_tt | at most 0.1 % FS | 0.004208 |  |  |  |  |
| function | at most 0.2 % FS | 0.004208 | 0.007722 | 0.01203 | 0.01313 | 0.02588 |
| power | at most 4.5 mW | 1.566 |  |  |  |  |
| cmfb_stability | at least 45 deg | 81.94 | 82.29 | 82.95 | 81.19 | 82.41 |
| boost_n_stability | at least 45 deg | 64.32 | 58.51 | 76.37 | 57.7 | 75.87 |
| boost_n_cm_stability | at least 45 deg | 71.09 | 66.71 | 80.73 | 64.66 | 78.16 |
| boost_p_stability | at least 45 deg | 71.3 | 69.86 | 73.41 | 69.94 | 72.96 |
| boost_p_cm_stability | at least 45 deg | 74.49 | 74.99 | 76.63 | 72.4 | 73.83 |
| replica_stability | at least 45 deg | 80.33 | 78.36 | 80.14 | 78.95 | 82.83 |
| startup | at most 5 us | 1.496 | 1.871 | 2.121 | 1.496 | 1.434 |
| logic_bench | at most 0 | 0 |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |
| setup_slack | at least 0 ns | 1.757 |  |  |  |  |
| hold_slack | at least 0 ns | 0.1499 |  |  |  |  |
| route_violations | at most 0 | 0 |  |  |  |  |
| second_operating_point | at most 10 uV | 0.05724 | 0.07055 | 0.08701 | 0.05734 | 0.07734 |
| offset_reading_pos | 4.99 to 5.01 mV | 5 | 5 | 5 | 5 | 5 |
| offset_reading_neg | -5.01 to -4.99 mV | -5 | -5 | -5 | -5 | -5 |
| pair_margin | at least 30 mV | 58.47 | 58.57 | 51.61 | 61.89 | 55.12 |
| cascode_margin | at least 30 mV | 223.4 | 275.5 | 168.3 | 251 | 148.4 |
| tail_hold_low | -5 to 5 % | -0.4314 | -1.948 | -0.2221 | -0.7487 | -0.01117 |
| tail_hold_high | -5 to 5 % | 0.05229 | 0.3365 | 0.1151 | -0.09853 | -0.07755 |
| input_cm_excursion | at most 12.5 mV | 11.38 | 8.708 | 11.72 | 14.17 | 18.05 |
| output_cm | 0.59 to 0.61 V | 0.5996 | 0.5986 | 0.5986 | 0.5987 | 0.5999 |
| startup_servo_ratio | 0 to 1 | 0.5732 | 0.7969 | 0.758 | -0.3791 | 1.631 |
<!-- generated: corners end -->

## Power by block

The ac bench reads the vdda current of every device that touches vdda in each block at the static
operating point. gs_core is extracted, so its share is the total less the other blocks.

<!-- generated: power begin -->
<!-- generated: power end -->

## Results over the mismatch samples

The mismatch rows run eight fixed-seed samples at each corner that they name. offset_raw and
offset_trimmed are taken at 1.2 V and 27 C. offset_held keeps the code trimmed there and measures
the offset again at each corner.

<!-- generated: mismatch begin -->
Generated by doc/datasheet_tables.py from sign-off run at cc563cc (bash .ci/run, 2026-12-24, extracted core); do not edit by hand.

| row | limit | samples | lowest | highest | worst at |
|---|---|---|---|---|---|
| cmrr | at least 55 dB | 40 | 62.16 | 97.19 | ss_hot sample 3 |
| cmrr_dc | at least 70 dB | 40 | 62.59 | 101.5 | ff_hot sample 3 |
| offset_trimmed | -0.4 to 0.4 mV | 8 | -0.2195 | 0.1671 | tt sample 3 |
| offset_raw | -12 to 12 mV | 8 | -2.522 | 3.339 | tt sample 8 |
| offset_held | -2 to 2 mV | 40 | -0.8324 | 0.6528 | ff_hot sample 1 |
| trim_range_low | at least 12 mV | 40 | 13.43 | 14.84 | ss_cold sample 2 |
| trim_range_high | at most -12 mV | 40 | -14.8 | -13.45 | ss_cold sample 2 |
<!-- generated: mismatch end -->

## Plots

The plots are drawn by doc/plots.py from the run folders of one run, and each names its run in
its title. The noise bench has no row, so a sign-off run leaves it out, and its plot comes from a
run of `make noise` at 742bc09, whose circuit is the same as that of the sign-off run at cc563cc.
Every other plot comes from that sign-off run.

The open-loop gain and phase are shown at tt and at the corner with the lowest unity-gain
frequency. The response falls at 20 dB a decade through 0 dB, and the non-dominant poles sit well
above the crossing.

![open-loop gain and phase](plots/open_loop.png)

The settling plot shows the stage's differential output against its own final value after the
-0.125 to +0.125 V input step, with the 0.1 % band dashed, at tt and at the slowest corner.

![settling](plots/settling.png)

The incremental gain is the slope of a .dc sweep of the differential output at ss_cold, the
corner with the least headroom. The swing is the span over which it stays at or above 60 dB.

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
Generated by doc/datasheet_tables.py from sign-off run at cc563cc (bash .ci/run, 2026-12-24, extracted core); do not edit by hand.

| row | figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| model_settling | model.settle_error_pct | % | 7.322 | 1.37 | 4.894 | 9.043 | 7.431 |
| thd | model.thd_db | dB | -86.48 | -88.39 | -86.89 | -101.5 | -96.36 |

| parameter | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC gain | dB | 87.13 | 89.09 | 81.05 | 90.19 | 81.86 |
| transconductance | mS | 4.801 | 4.969 | 3.826 | 5.675 | 4.289 |
| tail current, the slew limit | uA | 595.9 | 531.4 | 562.3 | 639.6 | 655.7 |
| dominant pole | kHz | 13.98 | 11.3 | 19.28 | 13.16 | 22.84 |
| non-dominant pole | MHz | 2487 | 2450 | 2195 | 2869 | 2457 |
| gain-boost doublet, zero | MHz | 428.7 | 412.1 | 269.3 | 575.1 | 312.2 |
| gain-boost doublet, pole | MHz | 618.3 | 565.1 | 423.4 | 761.2 | 470.7 |
| compression knee, differential output | V | 0.5808 | 0.5294 | 0.4398 | 0.6188 | 0.4861 |
| compression order |  | 3.28 | 2.682 | 2.381 | 4.319 | 3.353 |
| input offset at code 32 | mV | 0.2158 | 0.175 | 0.2548 | 0.1951 | 0.28 |
| trim step | mV | 0.4496 | 0.3719 | 0.5462 | 0.4029 | 0.5798 |
| input capacitance | fF | 102.4 | 104 | 95.78 | 111.1 | 102.4 |
| output capacitance | fF | 1033 | 952.4 | 1294 | 886.3 | 1173 |
| UGF with the stage load, transistors | MHz | 379.5 | 383.9 | 275.8 | 489.2 | 361.2 |
| UGF with the stage load, model | MHz | 354.4 | 356.9 | 255.3 | 460.4 | 335.3 |
| 0.1 % settling, transistors | ns | 11.8 | 13.04 | 17.96 | 8.621 | 13.39 |
| 0.1 % settling, model | ns | 12.66 | 12.86 | 18.84 | 9.401 | 14.39 |
| THD, 1 Vpp out, 32 conversions, 7 cycles | dB | -86.48 | -88.39 | -86.89 | -101.5 | -96.36 |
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
