# Static hold of the servo's reservoir

The first static hold of the reservoir was an exact constraint, a source equal to the reservoir
plus (vcm - output common mode) behind 1 GH. The operating point of the oplist bench at tt then
failed with a singular matrix at the inductor's branch, because the output common mode does not
depend on the reservoir while the loads are still off. A hold with a plain gain of 100 converged,
but to a second solution with the reservoir at 50 V, where gate current in the correction device
carried the replica's sink (signoff sim, oplist bench, tt, schematic).

The hold is now vcm + 0.5 V tanh(6000 (vcm - output common mode)), a gain of 3000 limited to the
reservoir's real range, and the operating point converges from no guess at tt. Every static deck
and the loops bench add the hold's inductor voltage to their closure check, so a transient
fallback still fails. A hold that sits at its limit is not flagged by that check, but then the
static output common mode leaves vcm, which the static and clocked common-mode goals catch.
