* gs_boost_n: gain-boost amplifier across the PMOS cascodes of gs_core

.subckt gs_boost_n vdda vss in_p in_n ref out_p out_n ib pd pd_n

* bias from ib
XMP_ib ib ib vdda_switched vdda sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u   ; takes the 10 uA sunk at ib, l = 2u like every PMOS source it feeds
XMP_bn bias_n ib vdda_switched vdda sg13_lv_pmos w=12u l=2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u   ; 3.5 uA into the NMOS diode
XMN_bn bias_n bias_n vss_switched vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; NMOS unit, 4u by 4u fingers near weak inversion, so the sinks need little V_DS
XMP_bc bias_ncas ib vdda_switched vdda sg13_lv_pmos w=12u l=2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u   ; 3.5 uA into the cascode diode
XMN_bc bias_ncas bias_ncas ncas_foot vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; about 7 times the cascodes' density, adds a V_GS step that grows with temperature as the sinks' V_DSsat does
XR_bc ncas_foot vss vss rppd w=0.5u l=60u   ; about 31 kOhm, 0.11 V under the diode
XMN_bp bias_pcas bias_n vss_switched vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; 3.5 uA out of the PMOS cascode diode
XMP_bp bias_pcas bias_pcas vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; weak diode, leaves the folding sources about 40 mV beyond V_SDsat

* input pair and reference input
XMN_ip fold_p in_p tail vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 15 uA, short and small because its gate loads pcs
XMN_in fold_n in_n tail vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   ; 15 uA, short and small because its gate loads pcs
XMN_ref vdda ref tail vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u   ; as wide as the pair, takes about half the tail
XMN_tail tail bias_n vss_switched vss sg13_lv_nmos w=136u l=4u ng=34 ad=25.84p as=27.04p pd=148.9u ps=157.5u   ; 67 uA, fingers as in the diode, count sets pcs within 20 mV of ref

* folding sources
XMP_fp fold_p ib vdda_switched vdda sg13_lv_pmos w=72u l=2u ng=8 ad=13.68p as=16.38p pd=75.04u ps=93.64u   ; 19.5 uA, long for r_o at the folding node
XMP_fn fold_n ib vdda_switched vdda sg13_lv_pmos w=72u l=2u ng=8 ad=13.68p as=16.38p pd=75.04u ps=93.64u   ; 19.5 uA, long for r_o at the folding node

* PMOS cascodes
XMP_cp out_p bias_pcas fold_p vdda sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; 4 uA, short so that the folding pole stays above the loop's crossing
XMP_cn out_n bias_pcas fold_n vdda sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; 4 uA, short so that the folding pole stays above the loop's crossing

* NMOS cascode sinks
XMN_cp out_p bias_ncas sink_p vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u   ; wide for a low V_DSsat at 4 uA
XMN_cn out_n bias_ncas sink_n vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u   ; wide for a low V_DSsat at 4 uA
XMN_sp sink_p bias_n vss_switched vss sg13_lv_nmos w=8u l=3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; 4 uA, l = 3u against the 4u diode mirrors about 1.2 times
XMN_sn sink_n bias_n vss_switched vss sg13_lv_nmos w=8u l=3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; 4 uA, l = 3u against the 4u diode mirrors about 1.2 times

* power-down
* The two bias gates carry about 400 and 650 um2 on 10 and 3.5 uA, so pd opens the sources of
* their mirrors rather than clamping them, and the gates keep their charge through a short
* power-down. Both mirror groups share one source switch each, which keeps their ratios.
XMS_p vdda_switched pd vdda vdda sg13_lv_pmos w=40u l=0.13u ng=8 ad=6.08p as=8.08p pd=45.44u ps=61.12u   ; about 3 mV at the 56 uA of the PMOS group
XMS_n vss_switched pd_n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.04p as=4.24p pd=21.52u ps=30.12u   ; about 3 mV at the 82 uA of the NMOS group
XMC_p out_p pd_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; pcg to vdda, so M5 and M6 carry nothing
XMC_n out_n pd_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; as XMC_p

* start-up kick
* After a long power-down the gates have leaked away, and 3.5 uA would take about 0.4 us to
* bring bias_n back. For about 150 ns after pd falls a follower lifts bias_n toward its level and
* a sink adds current to the ib diode. Both diodes take the excess, so neither gate overshoots far.
XC_k pd_n kick cap_cmim w=25u l=25u   ; about 0.95 pF, so kick rises to nearly the full pd_n step
XR_k kick vss vss rhigh w=0.5u l=49u   ; about 160 kOhm, 150 ns with XC_k
XMK_bn vdda kick bias_n vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; stops a threshold under kick
XMK_ib ib kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 30 uA at the top of the pulse

.ends gs_boost_n
