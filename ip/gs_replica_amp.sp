* gs_replica_amp: holds the replica drain at vpc by driving the tail gates
.subckt gs_replica_amp vdda vss rep vpc vtg ib ibc itrim ic_quarter pd pd_n

* reference and cascode bias, 10 uA each
XMPA ib ib vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; unit of every mirror below
XMPK ibc ibc vdda vdda sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; weak, so the cascode gates sit near 0.45 V and the mirrors keep 0.3 V

* I_C into the replica, 150 uA
XMPO c ib vdda vdda sg13_lv_pmos w=32u l=0.5u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u   ; sixteen units, one more than 150/10 for its lower V_SD
XMPOC rep ibc c vdda sg13_lv_pmos w=32u l=0.5u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u  ; cascode keeps I_C flat against rep

* I_C/4 for the vbl replica, 37.5 uA
XMPQ q ib vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u   ; four of XMPO's sixteen units
XMPQC ic_quarter ibc q vdda sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* trim reference, 15 uA
XMPT t ib vdda vdda sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; I_C/10, so the trim follows the tail
XMPTC itrim ibc t vdda sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* amplifier, a current-mirror OTA
* Its output is a PMOS mirror against an NMOS mirror, so vtg can rise to about vdda - 0.1 V and the
* tail still holds when the input common mode falls and the tail runs out of V_DS.
XMTAIL s ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; 20 uA
XMIN1 da vpc s vdda sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   ; wide, so the tail keeps its V_SD at the slow cold corner
XMIN2 db rep s vdda sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMLA da da vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLB db db vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOA x da vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOB vtg db vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; long for gain
XMPX x x vdda vdda sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMPY vtg x vdda vdda sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; wide for a low V_SDsat, which sets the ceiling of vtg

* Miller compensation
* The replica is the inverting second stage, so the cap splits the vtg and rep poles; the resistor cancels the right-half-plane zero.
XCC vtg z cap_cmim w=25u l=25u   ; about 0.95 pF, loop unity gain 80 to 115 MHz
XRZ z rep vss rppd w=1u l=12u    ; about 4 kOhm, near 1/g_m of the replica

* power-down
* The mirror gates here are small, so they are simply clamped. vtg at vss turns off M9 and M9R.
XMCIB ib pd_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; minimum, the idle diodes carry nothing
XMCIBC ibc pd_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; as XMCIB
XMCVTG vtg pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; empties the 1 pF on vtg within a few ns

.ends gs_replica_amp
