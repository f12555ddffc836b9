# Noise bench: four slips in ngspice's .noise control, and where the noise comes from

The noise bench was built up with `signoff sim signoff/gonfalon_swing.toml noise --corner tt`
(extracted core, the rest as schematics). The first four runs stopped or printed empty figures.
Vectors of the op and ac plots were no longer found once a later analysis had made its own plot,
so every value carried between analyses is now a control variable (`set x = "$&x"`). `meas`
refuses a noise plot ("measure limited to tran, dc, sp, or ac analysis"), so the density at 10 MHz
comes from a one-point noise run. A one-point run makes no plot of integrated noise, so the
`setplot previous` after it left the spectrum behind and the probes' ratios could not be read.
Each probe is now read from the plot that the run leaves current.

A decade sweep stops at its last grid point under the stop frequency. The first complete run
integrated to 178 MHz instead of the band edge of 183.1 MHz and gave 225.5 uV rms at the OTA's
input instead of 230.7 uV. The sweep now starts seven decades under the edge, so that it ends on
it.

The kit's poly resistors do make noise in .noise. At every corner of `make noise` the rppd and
rhigh probes gave 1.0007 to 1.003 times 4kTR at 1 MHz, against kT taken from an ideal resistor. In
a small deck of its own rhigh gave 64 times its thermal noise at 10 Hz, which is its flicker
noise. Every run of the bench used the sparse solver (seven "Using SPARSE" lines a log, no KLU).

With the bench working, the OTA's input-referred density at 10 MHz is 8.6 to 21.2 nV/rtHz over the
corners, several times the 2.5 nV/rtHz or so that the input pair alone would give at a g_m of 3.9 mS. A copy of the tt run with ngspice's
per-device summary at 10 MHz showed 398 nV/rtHz at the differential output, 86 % of the power from
gs_boost_n (its folded-cascode PMOS and its input pair), 12 % from the core and 2 % from
gs_boost_p. The linear loads M7/M8 leave a low resistance at the PMOS cascodes' sources, so the
boost amplifier's output noise at the cascode gates turns into output current. No limit of the
specification covers noise, so nothing was changed. A quieter gs_boost_n (larger g_m of its input
pair against its folded-cascode devices) would be the first step if the ADC's budget asks for it.
