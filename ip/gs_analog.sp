* gs_analog: every analog block of gonfalon-swing and the clock drivers
.subckt gs_analog vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5
+ ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n pd_in servo_hold_in

* bias
xbias vdda vss ibias vpc vpl vcmi ib_bn ib_bp ib_ra ib_rc pd pd_n gs_bias

* telescopic core
xcore vdda vss inp inn outp outn ncs_p ncs_n ncg_p ncg_n pcs_p pcs_n pcg_p pcg_n vlg vtg rep gs_core

* gain boost
xboostn vdda vss pcs_p pcs_n vpl pcg_p pcg_n ib_bn pd pd_n gs_boost_n
xboostp vdda vss ncs_p ncs_n vpc ncg_p ncg_n ib_bp pd pd_n gs_boost_p

* replica-tail loop
xreplica vdda vss rep vpc vtg ib_ra ib_rc itrim ic_quarter pd pd_n gs_replica_amp

* offset trim
xtrim vddd vss ncs_p ncs_n itrim trim0 trim1 trim2 trim3 trim4 trim5 gs_trim_dac

* common-mode feedback, and the load gate level with its servo
xcmfb vddd vss outp outn vlg vcm vbl ph1 ph1_n ph2 ph2_n gs_cmfb
xservo vdda vddd vss outp outn vcm pcg_p pcg_n vbl ic_quarter itrim ph1 ph1_n ph2 ph2_n
+ servo_hold servo_hold_n pd pd_n gs_cm_servo

* clock drivers
xclocks vddd vss ph1_in ph1e_in ph2_in pd_in servo_hold_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n
+ pd pd_n servo_hold servo_hold_n gs_clock_drivers

* wire estimates between blocks
Cw_inp inp vss 10f
Cw_inn inn vss 10f
Cw_vlg vlg vss 10f
Cw_vtg vtg vss 10f

.ends gs_analog
