* gs_boost_p: gain-boost amplifier across the NMOS cascodes of gs_core

.subckt gs_boost_p vdda vss in_p in_n ref out_p out_n ib pd pd_n

* bias from ib
XMP_ib ib ib vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; takes the 10 uA sunk at ib, sets the tail density
XMP_bn bias_n ib vdda vdda sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 3 uA into the NMOS diode
XMN_bn bias_n bias_n vss vss sg13_lv_nmos w=1.1u l=4u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u   ; NMOS unit, about 2.7 uA/um
XMP_bc bias_ncas ib vdda vdda sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 3 uA into the cascode diode
XMN_bc bias_ncas bias_ncas vss vss sg13_lv_nmos w=0.2u l=2.5u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u   ; weak diode, V_GS above the cascode's by a sink V_DS
XMN_bl bias_load bias_n vss vss sg13_lv_nmos w=1.1u l=4u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u   ; 3 uA out of the load diode
XMP_bl bias_load bias_load vdda_switched vdda sg13_lv_pmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u   ; 3 uA at the loads' density

* input pair and reference input
XMP_ip fold_p in_p tail tail sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; 10 uA, gm/ID about 19
XMP_in fold_n in_n tail tail sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; 10 uA, gm/ID about 19
XMP_ref vss ref tail tail sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; as wide as the pair, takes half the tail
XMP_tail tail ib vdda vdda sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   ; 40 uA

* folding sinks
XMN_fp fold_p bias_n vss vss sg13_lv_nmos w=5.3u l=4u ng=2 ad=1.007p as=1.802p pd=6.06u ps=11.96u   ; 16 uA, long for r_o
XMN_fn fold_n bias_n vss vss sg13_lv_nmos w=5.3u l=4u ng=2 ad=1.007p as=1.802p pd=6.06u ps=11.96u   ; 16 uA, long for r_o

* NMOS cascodes
XMN_cp out_p bias_ncas fold_p vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 6 uA, short so that the folding pole stays near 500 MHz
XMN_cn out_n bias_ncas fold_n vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 6 uA, short so that the folding pole stays near 500 MHz

* output loads
XMP_lp out_p bias_load vdda_switched vdda sg13_lv_pmos w=56u l=8u ng=8 ad=10.64p as=12.74p pd=59.04u ps=73.64u   ; 6 uA, single long device for headroom and r_o
XMP_ln out_n bias_load vdda_switched vdda sg13_lv_pmos w=56u l=8u ng=8 ad=10.64p as=12.74p pd=59.04u ps=73.64u   ; 6 uA, single long device for headroom and r_o

* output capacitors
XC_p out_p vss cap_cmim w=5u l=5u   ; about 38 fF, sets the unity-gain frequency below the folding pole
XC_n out_n vss cap_cmim w=5u l=5u   ; about 38 fF, sets the unity-gain frequency below the folding pole

* power-down
* The load gate carries about 1150 um2 on 3 uA, so pd opens the sources of the load mirror instead
* of clamping it. The small ib and bias_n gates are clamped.
XMS_p vdda_switched pd vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=21.52u ps=30.12u   ; about 2 mV at the 15 uA of the load group
XMC_ib ib pd_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, the idle diode carries nothing
XMC_bn bias_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, the idle diode carries nothing
XMC_p out_p pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; ncg to vss, so M3 and M4 carry nothing
XMC_n out_n pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMC_p

* start-up kick
* After a long power-down 3 uA would take over a microsecond to bring the load gate down from
* vdda. For about 150 ns after pd falls a sink adds current to its diode, which takes the excess.
XC_k pd_n kick cap_cmim w=25u l=25u   ; about 0.95 pF, so kick rises to nearly the full pd_n step
XR_k kick vss vss rhigh w=0.5u l=49u   ; about 160 kOhm, 150 ns with XC_k
XMK_bl bias_load kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 30 uA at the top of the pulse

.ends gs_boost_p
