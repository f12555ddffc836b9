# gs_boost_n output headroom at ss_cold

At ss, 1.08 V and -20 C the boost bench with the provisional M5 (w=40u l=0.13u) puts pcg at 0.33 V, and the NMOS cascodes of gs_boost_n (XMN_cp, XMN_cn) sit 48 mV below saturation, so the amplifier gain falls to 50 dB. V_SG of M5 is about 0.66 V there, well above what the architecture assumed for pcg (0.45 V), and the NMOS sink and cascode under each output need about 0.4 V together. With M5 at w=80u, as gs_core now has it, pcg rises to 0.38 V, the cascodes sit at the edge of saturation and the gain is back at 59 dB. This is not closed: a few tens of millivolts must still come from a wider M5 or from a lower V_DSsat in the sinks of gs_boost_n.
