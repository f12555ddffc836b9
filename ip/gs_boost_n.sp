* gs_boost_n: gain-boost amplifier across the PMOS cascodes of gs_core

.subckt gs_boost_n vdda vss in_p in_n ref out_p out_n ib

* bias from ib
XMP_ib ib ib vdda vdda sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; takes the 10 uA sunk at ib, sets the PMOS source density
XMP_bn bias_n ib vdda vdda sg13_lv_pmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 3 uA into the NMOS diode
XMN_bn bias_n bias_n vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; NMOS unit, about 3 uA/um
XMP_bc bias_ncas ib vdda vdda sg13_lv_pmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 3 uA into the cascode diode
XMN_bc bias_ncas bias_ncas ncas_foot vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; one cascode finger at half its current, so V_GS tracks it
XR_bc ncas_foot vss vss rppd w=0.5u l=160u   ; about 82 kOhm, 0.25 V of sink V_DS at 3 uA
XMN_bp bias_pcas bias_n vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 3 uA out of the PMOS cascode diode
XMP_bp bias_pcas bias_pcas vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak diode, V_SG above the cascode's by a source V_SD

* input pair and reference input
XMN_ip fold_p in_p tail vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 12 uA, long for r_o at a V_DS of only 0.3 V
XMN_in fold_n in_n tail vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 12 uA, long for r_o at a V_DS of only 0.3 V
XMN_ref vdda ref tail vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u   ; as wide as the pair, takes half the tail
XMN_tail tail bias_n vss vss sg13_lv_nmos w=13u l=2u ng=4 ad=2.47p as=3.445p pd=14.52u ps=21.62u   ; 48 uA

* folding sources
XMP_fp fold_p ib vdda vdda sg13_lv_pmos w=38u l=1u ng=4 ad=7.22p as=10.07p pd=39.52u ps=59.12u   ; 18 uA
XMP_fn fold_n ib vdda vdda sg13_lv_pmos w=38u l=1u ng=4 ad=7.22p as=10.07p pd=39.52u ps=59.12u   ; 18 uA

* PMOS cascodes
XMP_cp out_p bias_pcas fold_p vdda sg13_lv_pmos w=10u l=0.8u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; 6 uA, gm/ID about 14
XMP_cn out_n bias_pcas fold_n vdda sg13_lv_pmos w=10u l=0.8u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; 6 uA, gm/ID about 14

* NMOS cascode sinks
XMN_cp out_p bias_ncas sink_p vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; wide for a low V_DSsat
XMN_cn out_n bias_ncas sink_n vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; wide for a low V_DSsat
XMN_sp sink_p bias_n vss vss sg13_lv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 6 uA, long for r_o, mirrors the L = 2u diode a little high
XMN_sn sink_n bias_n vss vss sg13_lv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 6 uA, long for r_o, mirrors the L = 2u diode a little high

.ends gs_boost_n
