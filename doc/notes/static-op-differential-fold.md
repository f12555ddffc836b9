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

## A weak closure on the ramp

We first weighted the fixture's differential feedback by the fourth power of vdda over its full
value, with the inputs taken to vcmi for the rest, as the servo hold already was. At full supply
the closure is exactly what it was, so only the path of the ramp changes. ss_cold sample 8 then
converged with cmrr 68.07 dB at 1 MHz and 67.13 dB at DC, and ac, insert, swing, noise and cmrr
converged at every corner and sample, with the same figures as before where both converged. But
trim_hold at ss_cold lost two runs that had converged with the plain closure: sample 4 at code 34
stopped its ramp at 0.740 V, and sample 5 at code 35 finished its ramp but not the operating point
after it (signoff sim, trim_hold bench at the five corners). Both decks converged again with the
plain closure, to offsets of 0.192 and -0.102 mV.

## Weak closure as a second try

Each closure thus leaves some ss_cold samples without a ramp that the other one solves. The fixture
now keeps the plain closure, and the shared ramp script tries once more with the weak closure
(parameter closure_weak) when the first ramp stops short, and prints a note line when it does. A
run whose first ramp converges is unchanged.

With that, cmrr at ss_cold sample 8 prints cmrr 68.07 dB and cmrr_dc 67.13 dB from its second
ramp (signoff sim, cmrr bench at ss_cold with 8 samples). trim_hold at ss_cold met the same fold
at 0.535 V on samples 1 and 8, in the hold condition at codes 38 and 41, and their second ramps
gave held offsets of 0.474 and 0.487 mV (signoff sim, trim_hold bench at the five corners). The
other six ss_cold samples and every sample at tt, ss_hot, ff_cold and ff_hot converged on their
first ramp (signoff sim, trim_hold bench, ff_cold in a run of its own). With the fallback the
model's extraction deck converged at all five corners and trim at tt in all eight samples, both on
the first ramp.

signoff and the trim bench still counted those three runs as failed, because the first ramp's failed
point left ngspice "Error:" lines from its transient fallback in the log.

## A closure weak only below 0.7 V

Both failures sit on either side of the point where the amplifier biases up. The plain closure
folds near 0.53 V, where nothing is biased yet, and the closure weighted by vdda over its full
value is too weak near 0.74 V, where the amplifier already gains (its weight was 0.15 there). The
fixture now weights its differential feedback by min(1, (vdda/0.7 V)^4), on its one and only ramp.
That is 0.33 at 0.53 V and exactly 1 from 0.7 V up, so the closure at full supply is the one it
always was, and the shared ramp script no longer has a second try. The loops fixture takes the
same weight.

By the time this closure was tried, the bias generator had changed, and the plain closure no longer
folded on the cases above. cmrr at ss_cold converged on all eight samples on its first ramp with
either closure, and the figures agree to 1e-4 dB (cmrr 62.14 to 86.99 dB, cmrr_dc 62.34 to
85.42 dB, signoff sim, cmrr bench at ss_cold with 8 samples). trim_hold at ss_cold gave the same
held offsets, codes and spans to the last printed digit with both (offset_held -0.357 to 0.652 mV,
spans 13.18 to 14.18 mV and -14.16 to -13.19 mV, signoff sim, trim_hold bench at ss_cold). The
weak closure below 0.7 V stays, since it leaves the full supply alone and keeps the ramp away from
the fold that a later change of the bias could bring back.

With the new weight every static run converged on its one ramp, with no ngspice error in any log.
cmrr converged on all 40 samples (cmrr 61.73 dB at ss_hot sample 4 the lowest), and trim_hold on all
40 (offset_held -0.596 to 0.681 mV, trim_range_low 13.18 mV and trim_range_high -13.19 mV the
narrowest, both at ss_cold and ss_hot sample 2) (signoff sim, cmrr and trim_hold benches at the five
corners, schematic with the extracted core). ac, insert, swing, loops and noise converged at all
five corners and met their rows (signoff sim, those five benches at the five corners). cmrr_dc is
still missed as before, at 62.27 dB at ff_hot sample 1 against its stretch goal of 70 dB. The trim
bench at tt converged on its eight samples (offset_trimmed -0.068 to 0.210 mV, signoff sim, trim bench at tt),
and the model's extraction deck at ss_cold converged on its first ramp (signoff sim, model bench at
ss_cold).
