# gs_boost_n cascode bias over temperature

The first cascode bias was a single weak NMOS diode, and at ss, 1.08 V and 105 C it left the NMOS cascodes of gs_boost_n 126 mV out of saturation while the sinks had spare margin. The weak diode runs in strong inversion and the cascodes in moderate inversion, so their V_GS move differently with temperature. The bias is now a diode with the cascode's finger and current density (XMN_bc) above an rppd resistor (XR_bc), so the sink V_DS is set by 3 uA in 82 kOhm and the cascode V_GS is tracked. gs_boost_p still uses a weak diode for its cascodes and shows the same drift in its input devices at ff_hot.
