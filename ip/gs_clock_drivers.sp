* gs_clock_drivers: kit-cell drivers from the phase logic to the switch gates

* Every phase gets a true and a complement output. The complement goes through one more
* inverter, and a weak cross-coupled pair across the outputs pulls the two crossings together.
.subckt gs_clock_drivers vddd vss ph1_in ph1e_in ph2_in pd_in servo_hold_in ph1 ph1_n ph1e ph1e_n
+ ph2 ph2_n pd pd_n servo_hold servo_hold_n
Xph1 vddd vss ph1_in ph1 ph1_n gs_clock_driver_pair
Xph1e vddd vss ph1e_in ph1e ph1e_n gs_clock_driver_pair
Xph2 vddd vss ph2_in ph2 ph2_n gs_clock_driver_pair

* power-down and servo hold, static levels
Xpd_split pd_split pd_in vddd vss sg13g2_inv_1
Xpd pd pd_split vddd vss sg13g2_inv_1
Xpd_n pd_n pd vddd vss sg13g2_inv_1
Xhold_split hold_split servo_hold_in vddd vss sg13g2_inv_1
Xservo_hold servo_hold hold_split vddd vss sg13g2_inv_1
Xservo_hold_n servo_hold_n servo_hold vddd vss sg13g2_inv_1
.ends gs_clock_drivers

.subckt gs_clock_driver_pair vddd vss phase_in phase phase_n

* input split
Xsplit split phase_in vddd vss sg13g2_inv_1
Xdelay delayed split vddd vss sg13g2_inv_1

* output stages
Xtrue phase split vddd vss sg13g2_inv_4   ; ten switch inputs and the wire, about 70 fF, in 100 to 150 ps
Xcomplement phase_n delayed vddd vss sg13g2_inv_4

* crossing alignment
Xalign_true phase phase_n vddd vss sg13g2_inv_1
Xalign_complement phase_n phase vddd vss sg13g2_inv_1

* estimated wire loads
Cwire_true phase vss 30f
Cwire_complement phase_n vss 30f

.ends gs_clock_driver_pair
