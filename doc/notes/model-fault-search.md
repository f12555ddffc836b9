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

A slip in gs_boost_n, its reference input at twice its width, was tried next. With the patch the
ac bench gave 70.2 dB at ff_hot and 27.7 dB at ss_hot, with a cascode margin of -207 mV there, and
84.0 dB at ss_cold (signoff sim, ac bench, patched copy). The model bench on the same copy
extracted a gain of 70.2 dB at ff_hot and 80.8 dB at tt (87.1 dB unpatched), and at ff_hot the
transistors took 162.6 ns to settle against the model's 26.8 ns. But at ff_cold the ac bench's
tail sweep, and the model bench's extraction, found no solution with the patch, and the fault
check counts a row with a corner that gives no value as no catch (sign-off run at 742bc09: "no item
of spec:gain went from pass to fail"). The same input at 1.5 times its width converged everywhere
but left the gain at 76.3 dB at worst, inside the row.

The fault that went in is the same slip in gs_boost_p: its reference input at twice its width.
The ac bench on a patched copy converged at all five corners and gave a pair margin of 24.0 mV
(tt), 30.0 mV (ss_cold), 12.0 mV (ss_hot), 29.9 mV (ff_cold) and 12.3 mV (ff_hot), each under
the row's 30 mV, with the gain at 86.8, 89.1, 81.0, 89.8 and 80.2 dB against 87.1, 89.1, 81.1,
90.2 and 81.9 dB unpatched (signoff sim, ac bench). The fault names pair_margin.
The model bench on the patched copy at ff_hot extracted a gain of 80.24 dB (81.9 dB unpatched) and
kept its settling within 7.0 % of the transistors' (signoff sim, model bench), so the slip moves the
model's gain and the model still follows the patched transistors.
