* gonfalon_swing: top level, gs_analog with the phase generator

* The phase generator is gs_phases compiled by Icarus (make rtl) and run inside d_cosim.
* Benches include gs_analog themselves, so this file holds no .include.
.subckt gonfalon_swing vdda vddd vss inp inn outp outn vcm vcmi ibias clk rst_n hold pd
+ trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1_n ph1e ph1e_n ph2 ph2_n

* input buffers
* The bridges sample kit buffers, so clk, rst_n, hold and pd see a real gate load and the logic
* sees real edges. The analog blocks take pd from its own buffer, not through the logic, so
* they power down and wake with the pin.
Xclk_buffer clk_buffered clk vddd vss sg13g2_buf_2
Xrst_buffer rst_n_buffered rst_n vddd vss sg13g2_buf_1
Xhold_buffer hold_buffered hold vddd vss sg13g2_buf_1
Xpd_buffer pd_buffered pd vddd vss sg13g2_buf_1

* phase generator
* XSPICE bridges default to 1 ns edges and d_cosim to a 1 ns output delay, so every delay
* is set here.
Abridge_in [pd_buffered hold_buffered rst_n_buffered clk_buffered]
+ [pd_digital hold_digital rst_n_digital clk_digital] gs_bridge_in
Aphases [pd_digital hold_digital rst_n_digital clk_digital]
+ [servo_hold_digital ph2_digital ph1e_digital ph1_digital] gs_phases_vvp
Abridge_out [servo_hold_digital ph2_digital ph1e_digital ph1_digital]
+ [servo_hold_in ph2_in ph1e_in ph1_in] gs_bridge_out
.model gs_bridge_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p
.model gs_phases_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gs_phases.vvp"] delay=30p
.model gs_bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p

* analog blocks and clock drivers
Xanalog vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5
+ ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n pd_buffered servo_hold_in gs_analog

.ends gonfalon_swing
