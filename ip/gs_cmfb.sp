* gs_cmfb: switched-capacitor common-mode feedback onto the load gates
.subckt gs_cmfb vddd vss outp outn vlg vcm vbl ph1 ph1_n ph2 ph2_n

* sense capacitors
XCCP outp vlg cap_cmim w=9.5u l=9.5u   ; 150 fF, a third of the vlg swing reaches the loads
XCCN outn vlg cap_cmim w=9.5u l=9.5u

* refresh capacitors
XCRP tp bp cap_cmim w=5.5u l=5.5u      ; 50 fF, a quarter of the sense cap, so a step corrects in a few cycles
XCRN tn bn cap_cmim w=5.5u l=5.5u

* charged to vcm - vbl in ph1
XSTP1 vddd vss vcm tp ph1 ph1_n gs_bootstrap_switch
XSBP1 vddd vss vbl bp ph1 ph1_n gs_bootstrap_switch
XSTN1 vddd vss vcm tn ph1 ph1_n gs_bootstrap_switch
XSBN1 vddd vss vbl bn ph1 ph1_n gs_bootstrap_switch

* across the sense caps in ph2
XSTP2 vddd vss outp tp ph2 ph2_n gs_bootstrap_switch
XSBP2 vddd vss vlg bp ph2 ph2_n gs_bootstrap_switch
XSTN2 vddd vss outn tn ph2 ph2_n gs_bootstrap_switch
XSBN2 vddd vss vlg bn ph2 ph2_n gs_bootstrap_switch

.ends gs_cmfb
