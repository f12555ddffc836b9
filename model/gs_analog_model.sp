* gs_analog_model: gs_analog with the OTA as its Verilog-A model and the clock drivers as transistors

* The deck loads build/model/gs_ota.osdi (osdi in .control or pre_osdi in .spiceinit) and
* includes gs_clock_drivers. The defaults are rough typical values; the model bench passes
* every parameter from its own extraction at the corner.
.subckt gs_analog_model vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5
+ ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n
+ params: gain_db=80 gm=3m fp2=600meg fdoublet_pole=20meg fdoublet_zero=20meg itail=200u
+ vknee=0.6 knee_order=2 vos=0 trim_center=32 trim_step=0.5m cin=200f cout=100f
+ vcmi_level=0.45 rvcmi=5k vibias=0.5 rcm=10 idda=400u

* OTA, bias and common-mode hold
Nota vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5 gs_ota_card
.model gs_ota_card gs_ota gain_db={gain_db} gm={gm} fp2={fp2} fdoublet_pole={fdoublet_pole}
+ fdoublet_zero={fdoublet_zero} itail={itail} vknee={vknee} knee_order={knee_order} vos={vos}
+ trim_center={trim_center} trim_step={trim_step} cin={cin} cout={cout} vcmi_level={vcmi_level}
+ rvcmi={rvcmi} vibias={vibias} rcm={rcm} idda={idda}

* clock drivers
xclocks vddd vss ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n gs_clock_drivers

* wire estimates between blocks, as in gs_analog
Cw_inp inp vss 10f
Cw_inn inn vss 10f

.ends gs_analog_model
