* model load: open-loop response of the model in the static amplify-phase fixture
.include ../benches/fixtures/stage.sp

.option rshunt=1e10

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
.include ../benches/fixtures/reference.sp
xreference vdda 0 ibias reference_source
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 50

* amplify phase held
Vph1 ph1_in 0 0
Vph1e ph1e_in 0 0
Vph2 ph2_in 0 {vddd}
Vpd pd_in 0 0
Vservo_hold servo_hold_in 0 0

* trim at mid-scale
Vt5 trim5_source 0 {vddd}
Vt0 trim_low 0 0
Rt5 trim5_source trim5 1k
Rt4 trim_low trim4 1k
Rt3 trim_low trim3 1k
Rt2 trim_low trim2 1k
Rt1 trim_low trim1 1k
Rt0 trim_low trim0 1k

xdut vdda vddd 0 inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5
+ ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n pd_in servo_hold_in gs_analog

* stage load, as in the transistor fixture
xstage vddd 0 vcm vcm dummy_p dummy_n outp outn vcm vcmi ph1 ph1_n ph1e ph1e_n ph2 ph2_n stage
Ldummy_p dummy_p vcmi 1G
Ldummy_n dummy_n vcmi 1G
Eboost_return_p boost_return_p xstage.xreturn_p.boost_bottom vddd 0 1
Lboost_return_p boost_return_p xstage.xreturn_p.boost_top 1G
Eboost_return_n boost_return_n xstage.xreturn_n.boost_bottom vddd 0 1
Lboost_return_n boost_return_n xstage.xreturn_n.boost_top 1G

* unity feedback at DC, open above a few Hz
Eshift_p shift_p outn vol='v(vcmi) - (v(outp) + v(outn))/2'
Lclose_p shift_p inp 1G
Eshift_n shift_n outp vol='v(vcmi) - (v(outp) + v(outn))/2'
Lclose_n shift_n inn 1G

* drive through 1 F
Vac_p drive_p 0 dc 0 ac 0.5
Vac_n drive_n 0 dc 0 ac -0.5
Cdrive_p drive_p inp 1
Cdrive_n drive_n inn 1

.control
op
let out_diff = v(outp) - v(outn)
echo "op_out_diff_v = $&out_diff"
ac dec 20 10 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
wrdata model_load.txt gain_re gain_im
.endc
.end
