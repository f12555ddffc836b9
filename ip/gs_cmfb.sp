* gs_cmfb: switched-capacitor common-mode feedback onto the load gates
.subckt gs_cmfb vddd vss outp outn vlg vcm vbl ph1 ph1_n ph2 ph2_n

* sense capacitors
XCCP outp vlg cap_cmim w=9.5u l=9.5u   ; 150 fF, a third of the vlg swing reaches the loads
XCCN outn vlg cap_cmim w=9.5u l=9.5u

* refresh capacitors
XCRP tp bp cap_cmim w=5.5u l=5.5u      ; 50 fF, a quarter of the sense cap, so a step corrects in a few cycles
XCRN tn bn cap_cmim w=5.5u l=5.5u

* refresh switches
* Small transmission gates, not gate-boosted switches: a boosted switch takes its capacitor's
* charge from its input side at every turn-on, which would pull vlg by about 0.2 V a cycle.
* 50 fF through up to 70 kOhm at ss_cold still settles in 4 ns.
XSTP1 vcm tp ph1 ph1_n vddd vss gs_cmfb_gate
XSBP1 vbl bp ph1 ph1_n vddd vss gs_cmfb_gate
XSTN1 vcm tn ph1 ph1_n vddd vss gs_cmfb_gate
XSBN1 vbl bn ph1 ph1_n vddd vss gs_cmfb_gate
XSTP2 outp tp ph2 ph2_n vddd vss gs_cmfb_gate
XSBP2 vlg bp ph2 ph2_n vddd vss gs_cmfb_gate
XSTN2 outn tn ph2 ph2_n vddd vss gs_cmfb_gate
XSBN2 vlg bn ph2 ph2_n vddd vss gs_cmfb_gate

.ends gs_cmfb

.subckt gs_cmfb_gate a b on on_n vddd vss
XMN a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; a fraction of a fC of injection into vlg
XMP a on_n b vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gs_cmfb_gate
