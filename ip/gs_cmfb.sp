* gs_cmfb: switched-capacitor common-mode feedback onto the load gates
.subckt gs_cmfb vddd vss outp outn vlg vcm vbl ph1 ph1_n ph2 ph2_n

* sense capacitors
XCCP outp vlg cap_cmim w=9.5u l=9.5u   ; 150 fF, a third of the vlg swing reaches the loads
XCCN outn vlg cap_cmim w=9.5u l=9.5u

* refresh capacitors
XCRP tp bp cap_cmim w=14u l=14u        ; 300 fF, about the sense cap plus the load gates, so an error halves each cycle
XCRN tn bn cap_cmim w=14u l=14u

* refresh switches
* Small transmission gates, not gate-boosted switches: a boosted switch takes its capacitor's
* charge from its input side at every turn-on, which would pull vlg by about 0.2 V a cycle.
* The refresh capacitors meet the outputs in ph1, while the reset switches hold them at vcm, so
* they load the outputs only in the phase that does not amplify. In ph2 they are recharged to
* vcm - vbl.
XSTP1 outp tp ph1 ph1_n vddd vss gs_cmfb_gate
XSBP1 vlg bp ph1 ph1_n vddd vss gs_cmfb_gate
XSTN1 outn tn ph1 ph1_n vddd vss gs_cmfb_gate
XSBN1 vlg bn ph1 ph1_n vddd vss gs_cmfb_gate
XSTP2 vcm tp ph2 ph2_n vddd vss gs_cmfb_gate
XSBP2 vbl bp ph2 ph2_n vddd vss gs_cmfb_gate
XSTN2 vcm tn ph2 ph2_n vddd vss gs_cmfb_gate
XSBN2 vbl bn ph2 ph2_n vddd vss gs_cmfb_gate

.ends gs_cmfb

.subckt gs_cmfb_gate a b on on_n vddd vss
XMN a on b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; 300 fF within a few ns at ss_cold, about 1 fC of injection
XMP a on_n b vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; twice the NMOS, so the two injections largely cancel
.ends gs_cmfb_gate
