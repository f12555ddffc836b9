# Device probes on the extracted core

With gs_core given its layout in the main configuration, the ac bench stopped at its first probe (`no such device or model name n.xdut.xcore.xm1.nsg13_lv_nmos`, ac at tt), and the start-up bench reads the tail current in the same way. The extraction numbers the devices afresh and splits M1 to M9 into units, so no device keeps its schematic name. Both benches now read V_DS - V_DSsat and the tail current from copies of the schematic's devices (benches/fixtures/core_copies.sp), whose terminals are VCVS copies of the core's nets, so they load nothing; at tt the copies give the same margins and tail current as the schematic probes did. The copies' sizes must follow ip/gs_core.sp.
