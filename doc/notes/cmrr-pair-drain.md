# CMRR of the worst mismatch sample

After vpc was moved to the M1 replica, cmrr sample 1 at ff_hot was the worst sample with 55.8 dB (cmrr bench, schematic). We ran that sample's deck by hand with 0 V sources in series with M1, M2, M7, M8 and M9. A common-mode input of 1 V at 1 MHz moved the tail current by 100 uA and gave 5.3 uA of differential current in M1 and M2. With M9 replaced by an ideal current source (M9 kept, on a dummy drain, so the mismatch draw did not change) the common-mode gain stayed at 0.35, so the replica loop is not the cause. The tail node follows about 0.81 of the input, and the rest splits the pair current through the mismatch of g_m against that of g_ds and g_mb (4.7 % in g_ds near the edge of saturation).

With M1's drain level raised by a bench source, the common-mode gain fell from 0.353 to 0.198 at +50 mV and to 0.140 at +100 mV. The shifter in gs_bias was narrowed from 0.9 to 0.8 um, which gives M1 about 12 mV more, and ff_hot sample 1 now reads 57.5 dB. The cmrr row over the locked samples covers it, and the M3 margin at the swing bench's 1.0 Vpp point at ss_cold (34 mV) sets how much further vpc can rise.
