# gs_boost_n gain at the hot corners

The ac bench at ff_hot (extracted core, the rest as schematic) gave a DC gain of 68.4 dB, and gs_boost_n itself, read in the same run as pcg over pcs, gave only 46.1 dB against 59.6 dB at tt. Its input pair sat 9 mV into triode and its PMOS cascodes 9 mV from the edge, while at ss_hot and ss_cold the NMOS cascodes sat at 2 mV and -30 mV. The output level pcg is vpl less V_SG of M5, and it runs from 0.36 V at ss_cold to 0.88 V at ff_hot. The amplifier's output window did not cover that range. The folding sources had about 80 mV more V_SD than they needed, and the NMOS sinks ran in strong inversion with a V_DSsat of up to 0.27 V. On top of that, pcs sat 26 to 30 mV above vpl at the hot corners, which raised the tail of the input pair and pcg further. The common mode of pcs is set by how the tail splits between the pair and the reference device, and the pair's share is the folding current less the sink current. The sinks (4u long, mirrored from a 2u diode) moved by 25 % against their diode over the corners, so that split drifted with them.

We fixed it with sizes and bias inside gs_boost_n, with the same ports and about 0.1 mA:
- The weak PMOS diode (XMP_bp) is wider, so the folding sources keep 38 to 52 mV beyond V_SDsat and the folding node rises by 22 to 41 mV.
- The NMOS bias runs near weak inversion on fingers 4u wide and 4u long, and the tail uses the same fingers as the diode. The sinks carry 4 uA, so the cascode branch needs less V_DS. With a tail of 34 fingers, pcs sits between 16 mV below and 6 mV above vpl.
- The NMOS cascodes are 16u wide. Their bias diode runs at about 7 times their density above a 31 kOhm rppd, so the sink V_DS grows with temperature as the sinks' V_DSsat does (0.20 V at ss_cold, 0.24 V at ss_hot).
- The folding sources and their mirror are 2u long, for r_o at the folding node. The PMOS cascodes are 0.6u long, so that the folding pole stays above the loop's crossing.

The block bench (benches/boost.sp) now uses the M5 and M7 of gs_core. The runs below use signoff sim (ac and loops) on the extracted core. A_bn is read in the ac run, and the UGF comes from boost.sp by hand.

| corner | gain before | gain after | A_bn after | boost UGF | boost_n PM | boost_n CM PM |
|---|---|---|---|---|---|---|
| tt | 84.9 dB | 87.1 dB | 60.8 dB | 214 MHz | 63.9 deg | 71.3 deg |
| ss_cold | 84.1 dB | 89.1 dB | 62.5 dB | 233 MHz | 56.7 deg | 66.7 deg |
| ss_hot | 76.9 dB | 80.9 dB | 58.8 dB | 164 MHz | 77.4 deg | 81.4 deg |
| ff_cold | 87.5 dB | 90.2 dB | 61.5 dB | 255 MHz | 57.1 deg | 64.8 deg |
| ff_hot | 68.4 dB | 82.0 dB | 56.9 dB | 182 MHz | 77.6 deg | 78.7 deg |

The loops bench now converges at ff_hot. The swing at ss_cold rose from 1.196 to 1.385 Vpp, because gs_boost_n keeps its gain near the top of the swing. Settling at ss_hot went from 20.0 to 21.8 ns against the 25 ns limit, and the other corners of the settle bench were not rerun. The boost UGF at ss_hot and ff_hot is still below the 0.2 GHz of the architecture's budget, as it was before the change (179 and 176 MHz in the same rig), because M5's gate is the load. The gain row at every corner and the boost_n rows of the loops bench cover this case.
