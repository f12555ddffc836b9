# gs_boost_p folding pole

The first gs_boost_p (NMOS cascodes w=2.6u l=1u at 3.3 uA) showed a differential loop phase margin of 16 degrees at tt, with the amplifier's own phase already near -160 degrees at its 500 MHz unity-gain frequency. The folding nodes carried about 40 fF against 55 uS of cascode g_m, so their pole sat near 200 MHz. The cascodes are now l=0.5u at 6 uA and each output has a 38 fF MIM capacitor, which gives 64 degrees and 295 MHz. The price was about 3 dB of DC gain, because the load current and the fold current both rose.
