# vbl replica could not reach the load gate level

With the servo's reservoir held by the static fixture, the ac bench at ff_hot still gave an output
common mode of 0.539 V, and the hold sat at its limit. vbl stayed at 0.526 V while the loads needed
0.469 V, and the replica drain sat 14 mV under vpl (signoff sim, ac bench, ff_hot, schematic). The
replica's amplifier was an NMOS pair behind source followers, so its output could not fall below
vpl less two V_GS, about 0.52 V at 1.32 V and 105 C, and by hand estimate its pair's tail had
almost no V_DS left at ss_cold. The first landing's low output common mode at ff_hot fits this floor, though that
design was not rerun to show it.

The replica finger is now diode-connected through two fingers of M5, one on each pcg, so the
gain-boost loop that holds pcs also holds the replica's drain, and vbl can go wherever the loads
need. The ac bench gives 0.600 V at all five corners. The row output_cm and the static and clocked
common-mode goals at every corner cover it.
