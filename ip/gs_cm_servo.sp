* gs_cm_servo: vbl from a replica finger of M7, trimmed by a servo on the sampled output common mode
.subckt gs_cm_servo vdda vddd vss outp outn vcm pcg_p pcg_n vbl ic_quarter itrim ph1 ph1_n ph2 ph2_n
+ servo_hold servo_hold_n pd pd_n

* I_C/4 reference
XMNR ic_quarter ic_quarter vss vss sg13_lv_nmos w=8u l=1u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u   ; eight 1u/1u units, 4.7 uA each

* replica of one eighth of a load
* M7B sits under two fingers of M5, one on each of the core's pcg, and is diode-connected through
* them. The gain-boost loop that holds pcs at vpl then holds the replica's drain at the same level,
* with no amplifier of its own. A replica held by an NMOS-pair loop could not pull vbl below about
* 0.52 V at ff_hot, where the loads need 0.47 V, nor keep its pair's tail at ss_cold.
XM7B xl vbl vdda vdda sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; one finger of M7
XM5BP vbl pcg_p xl vdda sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   ; one finger of M5, at its current
XM5BN vbl pcg_n xl vdda sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMNL vbl ic_quarter vss vss sg13_lv_nmos w=6u l=1u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u   ; six units, I_C/4 less the servo's nominal share
XMTS vbl itrim vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; four trim units, an eighth of the 31.5 each side carries
XCBL vbl vss cap_cmim w=20u l=20u   ; 0.6 pF, keeps vbl stiff against the refresh capacitors

* correction
* The servo adds 0 to about 25 uA to the replica's sink of 33 uA. The corners need 5 to 15 uA,
* because the replica's cascodes see more V_DS than M5 and M6 and pull its drain a few mV under pcs.
* An empty reservoir leaves its node at g, near 0.35 V, where XMCOR is nearly off, so the replica
* starts about 20 % low and the outputs start low.
XMCOR vbl reservoir cor vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; wide, so its V_GS leaves the reservoir room at ss_hot
XRCOR cor vss vss rppd w=0.5u l=19.5u   ; 10 kOhm, so the 5 to 15 uA that the corners need fit in 0.3 to 0.85 V

* sampling
* In ph2 the s plates follow the outputs and s sits at vss. In ph1 the plates go to vcm, so s
* moves by (vcm - output common mode) times 0.93, and the hold node h takes it over. The r side
* is a copy that only ever sees vcm, so both take the same switch charge.
XC1P plate_p s cap_cmim w=8u l=8u   ; 100 fF, large against the 15 fF on s, small against the 1.6 pF load
XC1N plate_n s cap_cmim w=8u l=8u
XC2P rplate_p r cap_cmim w=8u l=8u
XC2N rplate_n r cap_cmim w=8u l=8u
XSP2 outp plate_p ph2 ph2_n vddd vss gs_cm_servo_gate
XSP1 vcm plate_p ph1 ph1_n vddd vss gs_cm_servo_gate
XSN2 outn plate_n ph2 ph2_n vddd vss gs_cm_servo_gate
XSN1 vcm plate_n ph1 ph1_n vddd vss gs_cm_servo_gate
XRP2 vcm rplate_p ph2 ph2_n vddd vss gs_cm_servo_gate
XRP1 vcm rplate_p ph1 ph1_n vddd vss gs_cm_servo_gate
XRN2 vcm rplate_n ph2 ph2_n vddd vss gs_cm_servo_gate
XRN1 vcm rplate_n ph1 ph1_n vddd vss gs_cm_servo_gate

* reset and hold
* Levels near vss pass a plain NMOS with the full gate drive at every corner. Holding the sample
* through ph2 keeps the error on the amplifier all cycle, so its offset counts once and not twice.
XMSR s ph2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRR r ph2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSH s ph1 h vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRH r ph1 hr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* servo amplifier bias, 2.3 uA in the reference branch
XMNBIAS pbias ic_quarter vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPBIAS pbias pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPT tail_feed pbias vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 0.6 uA, so a large error moves the reservoir by at most 25 mV a cycle
XMCB pbias pd_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, the idle diode carries nothing

* hold
* While servo_hold is high the tail current goes to vss instead of the pair, so the integrating
* stage receives nothing and the reservoir keeps its charge. Zeroing the pair's inputs instead
* would integrate the pair's own offset.
XMHP tail_feed servo_hold_n st vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; st sits under 0.5 V, so a plain NMOS passes 0.6 uA with millivolts across it
XMHV tail_feed servo_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, takes the 0.6 uA to vss

* servo amplifier
* A PMOS pair for inputs near vss with a mirror load, then a common-source stage with the
* reservoir as its Miller capacitor, so the reservoir integrates the pair's output current. The
* second stage holds g at the mirror diode's V_GS, so both mirror devices see one V_DS wherever
* the reservoir sits. Driven directly, the reservoir's swing from 0.3 to 0.85 V moved the mirror
* currents by up to 15 % and the servo's offset by up to 16 mV.
* The resistor in series with the reservoir adds a proportional step to the integral. Its zero
* sits near the CMFB refresh pole, so the integral gain can be twice that of a bare integrator,
* which rang at 1.5 pF. The pair runs in weak inversion on a small tail, so it saturates beyond
* about 50 mV of error. After a reset, while the CMFB still brings the outputs up, the reservoir
* then moves at a quarter of the rate that a 2.3 uA pair allowed.
XMPH g h st vdda sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   ; weak inversion, the g_m of a strong-inversion pair at four times the current
XMPR dr hr st vdda sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMDR dr dr vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; wide, so the pair keeps its V_SD
XMOH g dr vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMI reservoir g vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; four times XMDR at four times its current
XMPI reservoir pbias vdda vdda sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 1.15 uA, twice the pair's tail, so it never limits the slew
XCRES reservoir pi cap_cmim w=31.6u l=31.6u   ; 1.5 pF, sets the integral gain a cycle
XRPI pi g vss rhigh w=0.5u l=25.5u   ; 83 kOhm, a proportional step worth two cycles of integration

* power-down
* The integrator's state is the charge on XCRES, not the reservoir's level. With XMPI off, XMI would
* drain the reservoir within a microsecond, so pd pulls g to vss, which turns XMI off and leaves the
* charge on XCRES. g and the reservoir come back together when pd falls.
XMCG g pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, g carries no current in power-down

.ends gs_cm_servo

.subckt gs_cm_servo_gate a b on on_n vddd vss
XMN a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 100 fF within a few ns at ss_cold
XMP a on_n b vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; twice the NMOS, so the two injections largely cancel
.ends gs_cm_servo_gate
