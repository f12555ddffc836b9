* gs_analog_model: gs_analog with the OTA as its Verilog-A model and the clock drivers as transistors

* The deck loads build/model/gs_ota.osdi before its netlist is read (osdi in .spiceinit) and
* includes gs_clock_drivers. The defaults are the values extracted at tt, rounded, but ipd and
* tau_wake are estimates. The model bench passes every parameter from its own run at the corner.
.subckt gs_analog_model vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5
+ ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n pd_in servo_hold_in
+ params: gain_db=87 gm=4.8m fp2=2.5g fdoublet_pole=620meg fdoublet_zero=430meg itail=600u
+ vknee=0.58 knee_order=3.3 vos=0 trim_center=32 trim_step=0.45m cin=100f cout=1p
+ vcmi_level=0.42 rvcmi=2.7k vibias=0.42 rcm=10 idda=1.28m ipd=0.1u tau_wake=0.3u

* OTA, bias and common-mode hold
* The model takes pd from the clock drivers, as the analog blocks do.
Nota vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5 pd gs_ota_card
.model gs_ota_card gs_ota gain_db={gain_db} gm={gm} fp2={fp2} fdoublet_pole={fdoublet_pole}
+ fdoublet_zero={fdoublet_zero} itail={itail} vknee={vknee} knee_order={knee_order} vos={vos}
+ trim_center={trim_center} trim_step={trim_step} cin={cin} cout={cout} vcmi_level={vcmi_level}
+ rvcmi={rvcmi} vibias={vibias} rcm={rcm} idda={idda} ipd={ipd} tau_wake={tau_wake}

* clock drivers
xclocks vddd vss ph1_in ph1e_in ph2_in pd_in servo_hold_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n
+ pd pd_n servo_hold servo_hold_n gs_clock_drivers

* wire estimates between blocks, as in gs_analog
Cw_inp inp vss 10f
Cw_inn inn vss 10f

.ends gs_analog_model
