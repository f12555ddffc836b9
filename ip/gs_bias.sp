* gs_bias: reference voltages and branch currents from ibias
.subckt gs_bias vdda vss ibias vpc vpl vcmi ib_bn ib_bp ib_ra ib_rc pd pd_n

* reference switches
* In power-down the diode's source opens, so the ADC's source saturates at its own rail and takes
* ibias with it. Each unit sink has the same switch in its source, so every unit sees the diode's drop
* and carries nothing while its gate sits high.
XMSREF sref pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; about 2 mV at 10 uA with the full pd_n on its gate
XMSBN sbn pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; as XMSREF
XMSBP sbp pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; as XMSREF
XMSRA sra pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; as XMSREF
XMSRC src pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; as XMSREF
XMSPL spl pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; as XMSREF
XMSPD spd pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; as XMSREF

* NMOS reference and sinks, 10 uA each
XMN0 ibias ibias sref vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; long for r_o, every sink below is one unit
XMNBN ib_bn ibias sbn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNBP ib_bp ibias sbp vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNRA ib_ra ibias sra vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNRC ib_rc ibias src vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNPL vpl ibias spl vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNPD pmirror ibias spd vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PMOS mirror
XMPD pmirror pmirror vdda vdda sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; unit
XMPCM vcmi pmirror vdda vdda sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u   ; four units, 40 uA
XMCPM pmirror pd_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, the idle diode carries nothing

* vpc from an M1 finger held at the edge of saturation
* The shifter diode runs at about seven times M1's density, so the follower puts vpc about one overdrive
* above the tail replica, and the M1 finger under it (mirrored from M1D) sits just past V_DSsat.
XMPCS vcs pmirror vdda vdda sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; 20 uA
XMPCD vcg pmirror vdda vdda sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; 20 uA
XMCS vcs vcs ptail vss sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u   ; shifter diode
XM1D vcg vcg ptail vss sg13_lv_nmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   ; one M1 finger, near M1's density
XMCF vdda vcs vpc vss sg13_lv_nmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   ; follower
XM1V vpc vcg ptail vss sg13_lv_nmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   ; the replica finger at the edge of saturation
XM9V ptail vdda vss vss sg13_lv_nmos w=2.55u l=0.5u ng=1 ad=0.867p as=0.867p pd=5.78u ps=5.78u   ; 60 uA at the density of the vcmi tail replica
XCPC vpc vss cap_cmim w=10u l=10u     ; quiet gate node

* vpl, vdda - 80 mV
XRPL vdda vpl vss rppd w=0.5u l=15u   ; 8 kOhm at 10 uA
XCPL vpl vdda cap_cmim w=10u l=10u   ; tracks the supply

* vcmi from a replica input device on its own linear tail
XM1C vcmi vcmi ctail vss sg13_lv_nmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; two M1 fingers at 40 uA, near the density of M1
XM9C ctail vdda vss vss sg13_lv_nmos w=1.7u l=0.5u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u    ; about 35 mV at 40 uA with the gate at vdda
XCCM vcmi vss cap_cmim w=30u l=30u   ; holds vcmi against the sampling kicks

.ends gs_bias
