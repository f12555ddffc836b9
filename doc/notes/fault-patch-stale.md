# A planted fault that no longer applied

The first CI run with power-down (sign-off run at dfd9b48) ended SIGNOFF FAIL on faults, 3 of 4:
tests/faults/vpc_shifter_width.patch no longer applied, because the reference switches had moved
the lines of gs_bias around the shifter diode. The patch was made again against the present
gs_bias with the same one-line change, the shifter diode at 1.6 um instead of 0.8 um. On a copy
with it applied, the ac bench at the five corners gave pair_margin from -20.4 to 4.6 mV against
the row's 30 mV (signoff sim, extracted core), and the next CI run at 8958e84 caught all four
faults. After a change to a block that a planted patch edits, the patch should be tried with
`patch --dry-run` on a copy before CI.
