# A planted circuit fault for the model

The planted circuit fault of the model should make a row fail that the unpatched design meets, and
move a figure of the model. We first looked for a slip that the row model_settling would catch.
Each slip below was applied to a copy of the tree and run through the model bench with `signoff
sim` (extracted core, other blocks as schematics):

| slip | corner | model (ns) | transistors (ns) | error | unpatched error |
|---|---|---|---|---|---|
| gs_boost_p bias diode at twice its width (booster currents halved) | tt | 13.09 | 11.79 | 11.1 % | 11.8 % |
| gs_cmfb sense capacitors at 6.7 um instead of 9.5 um (about half) | tt | 12.37 | 11.15 | 10.9 % | 11.8 % |
| gs_cmfb sense capacitors at 6.7 um instead of 9.5 um (about half) | ff_hot | 14.10 | 12.95 | 8.9 % | 9.1 % |
| gs_boost_p output capacitors at ten times their area | ss_cold | 13.27 | 12.42 | 6.9 % | 4.3 % |
| gs_boost_p output capacitors at ten times their area | tt | not kept | not kept | 3.2 % | 11.8 % |

The ac bench at ss_hot also ran with the gs_boost_n bias diode at twice its width (gain 82.3 dB
against 81.9 dB with the gs_boost_p slip above), so that slip moved nothing either.

None of them comes near the row's 15 %. The model is extracted again from the patched transistors
at every run, so a slip that the extraction sees (gain, poles, tail current, capacitances) moves
the model with the transistors, and the boosters and the CMFB are robust enough that halving a
current or a capacitor barely moves the settling. A slip that the model's structure cannot follow,
such as the held common-mode drift of the ss_hot note, would have to be large to reach 15 % at a
corner where the unpatched design passes.

The fault that went in is a slip in gs_boost_n, the reference input at twice its width. With the
patch, the ac bench gave 70.2 dB at ff_hot and 27.7 dB at ss_hot, with a cascode margin of -207 mV
there, and 84.0 dB at ss_cold (signoff sim, ac bench, patched copy). The model bench on the same
copy extracted a gain of 70.2 dB at ff_hot and 80.8 dB at tt (87.1 dB unpatched), and at ff_hot
the transistors took 162.6 ns to settle against the model's 26.8 ns, an error of 83.5 %. At tt
the error stayed at 8.6 % (model 17.9 ns, transistors 16.5 ns). The model bench did not run
with the patch at the other three corners.

So model_settling catches this slip at ff_hot, but the fault names the gain row. That row passes
at every corner without the patch, while model_settling is still missed at ss_hot, and the ac
bench makes the fault check's five reruns cost about two CPU minutes instead of about thirty.
Once model_settling passes at every corner, a second fault entry with the same patch can name it.

`signoff run --only faults` ran the patched gain row at the five corners: 80.8 dB (tt), 84.0 dB
(ss_cold), 27.7 dB (ss_hot) and 70.2 dB (ff_hot), and at ff_cold the operating point gave
84.2 dB but a later sweep of the ac bench stopped with "timestep too small", so that run gave no
value. The check's rerun of the unpatched rows was stopped before it ended, so this record does not
show the fault check's verdict.
