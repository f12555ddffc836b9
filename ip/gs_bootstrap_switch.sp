* gs_bootstrap_switch: gate-boosted NMOS switch for mid-rail levels

* While on is low the boost capacitor is charged to vddd and the gate is held at vss.
* While on is high the capacitor is placed between a and the gate, so V_GS stays near vddd
* wherever a sits. Between gate, drain and source no device sees more than vddd in either
* phase, and the edges overshoot it by at most 4 % (switch bench, terminal_max_v).
.subckt gs_bootstrap_switch vddd vss a b on on_n w_pass=8u

* pass device
* Four fingers at any width, with the two inner strips on b. The default 8 um gives 200 Ohm at
* ss_cold with V_GS near 1 V.
XMpass b gate a vss sg13_lv_nmos w={w_pass} l=0.13u ng=4 ad={0.19u*w_pass} as={0.265u*w_pass}
+ pd={1.52u+w_pass} ps={2.12u+1.5*w_pass}

* boost capacitor
XCboost boost_top boost_bottom cap_cmim w=14.09u l=14.09u   ; 300 fF, ten times the gate node, so V_GS loses about 10 % to charge sharing

* precharge in the off phase
XMcharge boost_top gate vddd boost_top sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; refills the few fC lost per cycle
XMbottom boost_bottom on_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* boost path in the on phase
XMtop gate top_gate boost_top boost_top sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   ; charges the gate node in about 100 ps
XMfollow boost_bottom gate a vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u   ; ties the bottom plate to a
XMassist boost_bottom on a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; keeps the bottom plate from going below vss at turn-on, before the gate is up

* gate of the top device
XMrelease top_gate on vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; from vddd and not from boost_top, which follows the gate down at turn-off and would keep the top device on
XMstart top_gate on boost_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMkeep top_gate gate boost_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate kick
* At turn-on the gate gets its first charge from vddd through the discharge stack, so it
* keeps up with boost_top. Charged through the top device alone it lagged, and the top
* device saw 1.3 V for about 100 ps. The kick enters below the vddd-gated guard, because a
* device on the gate node itself would see 1.7 V from the gate at turn-off.
XMkick guard_lower on vddd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate discharge
* The gate reaches vddd + V(a), so the discharge path is a stack of three. The upper device
* takes its gate from boost_top and follows the gate node, the middle one from vddd, and
* neither then sees more than vddd across it, even with a at 0.9 V and vddd at 1.08 V.
XMguard_upper gate boost_top guard_upper vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMguard_lower guard_upper vddd guard_lower vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdischarge guard_lower on_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends gs_bootstrap_switch
