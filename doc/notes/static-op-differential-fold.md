# The supply ramp stopped on a differential fold at ss_cold

With the power-down circuits merged, the cmrr bench converged on 39 of its 40 runs, but ss_cold
sample 8 stopped its supply ramp at 0.529 V, point 98 of 201 ("the supply ramp stopped short",
signoff sim, cmrr bench at the five corners, schematic with the extracted core). A ramp of 250
steps stopped at 0.531 V, and a ramp started from 0.27 V stopped at 0.529 V, so the step size and
the start were not the cause.

A sweep of that deck from 0.27 V to 0.529 V in 0.6 mV steps shows what happens there. The whole IP
is still below threshold (the reference's diode gate sits at 15 mV and its output at vdda), and
over the last 3 mV before the stop the outputs part quickly, to 0.477 V and 0.118 V at 0.5286 V,
while every bias node moves by less than a millivolt. The fixture feeds each output to the opposite
input with unity gain, so a differential gain that passes through -1 somewhere on the way up is a
fold of the fixture's own loop. The amplifier is not biased there, so its gain at that point says
nothing about the design.

The fix weights the fixture's differential feedback by the fourth power of vdda over its full
value, with the inputs taken to vcmi for the rest, as the servo hold already was. At full supply
the closure is exactly what it was, so only the path of the ramp changes. In a copy of the failing
deck with that weighting, ss_cold sample 8 converged with cmrr 68.07 dB at 1 MHz and 67.13 dB at DC.
Every static deck was then run again with the weighted closure (signoff sim, schematic with the
extracted core), and every run converged:

| bench | corners and samples | converged | figures |
|---|---|---|---|
| ac | 5 corners | 5 of 5 | second_operating_point 0.057 to 0.090 uV, the same as before the change |
| ac | the three crossings of make crossings | 3 of 3 | second_operating_point 0.068 uV or less, 1.7e-5 uV at ff, 1.08 V, 105 C with slow passives |
| insert | 5 corners | 5 of 5 | +4.9995 to +4.9999 mV and -4.9998 to -4.9995 mV |
| swing, noise | 5 corners | 10 of 10 | swing 1.140 Vpp or more |
| cmrr | 5 corners x 8 | 40 of 40 | cmrr 62.17 dB or more (ss_hot sample 5), ss_cold sample 8 at 68.07 dB |
| trim | tt x 8 | 8 of 8 | offset_trimmed -0.232 to +0.214 mV |
| model extraction | 5 corners | 5 of 5 | the extraction deck only, the rest of the model bench was stopped |

The loops bench has its own fixture, which this does not change. It converged at all five corners
before the change.
