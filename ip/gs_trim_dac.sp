* gs_trim_dac: 6-bit steered offset trim, mirrored from I_C
.subckt gs_trim_dac vddd vss ncs_p ncs_n iref trim0 trim1 trim2 trim3 trim4 trim5

* reference, 15 uA into 12 units
XMREF iref iref vss vss sg13_lv_nmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u   ; unit 1u/2u at 1.25 uA, so 63 units span 14 mV at 27 C

* binary sinks
XMS0 d0 iref vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS1 d1 iref vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMS2 d2 iref vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XMS3 d3 iref vss vss sg13_lv_nmos w=8u l=2u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
XMS4 d4 iref vss vss sg13_lv_nmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
XMS5 d5 iref vss vss sg13_lv_nmos w=32u l=2u ng=32 ad=6.08p as=6.38p pd=44.16u ps=46.76u

* bit complements
XMI0P b0 trim0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI0N b0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI1P b1 trim1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI1N b1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI2P b2 trim2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI2N b2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI3P b3 trim3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI3N b3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI4P b4 trim4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI4N b4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI5P b5 trim5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI5N b5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* steering
* A set bit pulls its current from ncs_n, which lowers the input offset.
XMW0N ncs_n trim0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; a few mV drop at the full-scale current
XMW0P ncs_p b0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1N ncs_n trim1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1P ncs_p b1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW2N ncs_n trim2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW2P ncs_p b2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW3N ncs_n trim3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMW3P ncs_p b3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMW4N ncs_n trim4 d4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMW4P ncs_p b4 d4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMW5N ncs_n trim5 d5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMW5P ncs_p b5 d5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

.ends gs_trim_dac
