* swing: incremental gain over the differential output range
.include ../ip/gs_analog.sp
.include fixtures/stage.sp

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 50

* amplify phase held
Vph1 ph1_in 0 0
Vph1e ph1e_in 0 0
Vph2 ph2_in 0 {vddd}

* trim at mid-scale
Vt5 trim5 0 {vddd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

xdut vdda vddd 0 inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5
+ ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n gs_analog

* stage load, its summing nodes on dummies held at vcmi
xstage vddd 0 vcm vcm dummy_p dummy_n outp outn vcm vcmi ph1 ph1_n ph1e ph1e_n ph2 ph2_n stage
Ldummy_p dummy_p vcmi 1G
Ldummy_n dummy_n vcmi 1G

* DC loop closures
* Each output feeds the opposite input through 1 GH, shifted by vcmi - vcm, and the CMFB
* sense capacitors hold vcm - vbl through one inductor on vlg, so only the common mode is closed there.
* Vlevel sets the differential output level that the loop settles to.
Eshift_p shift_p outn vol='v(vcmi) - v(vcm)'
Elevel_p shift_p close_p level 0 0.5
Lclose_p close_p inp 1G
Eshift_n shift_n outp vol='v(vcmi) - v(vcm)'
Elevel_n close_n shift_n level 0 0.5
Vlevel level 0 0
Lclose_n close_n inn 1G
Ecmfb cmfb_hold 0 vol='(v(outp) + v(outn))/2 - (v(vcm) - v(xdut.vbl))'
Lcmfb cmfb_hold xdut.vlg 1G

* differential drive through 1 F
Vac_p drive_p 0 dc 0 ac 0.5
Vac_n drive_n 0 dc 0 ac -0.5
Cdrive_p drive_p inp 1
Cdrive_n drive_n inn 1

.control
op
let gate_low = 0.1 * v(vddd)
let gate_high = 0.9 * v(vddd)
let phases_ok = (v(ph2) gt gate_high) and (v(ph2_n) lt gate_low) and (v(ph1) lt gate_low) and (v(ph1_n) gt gate_high) and (v(ph1e) lt gate_low) and (v(ph1e_n) gt gate_high)
if phases_ok eq 0
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end

* level sweeps, outward from zero
* The input error is tens of microvolts, so the tolerances are tightened far below the defaults.
option reltol=1e-5 vntol=1e-9 abstol=1e-13
set wr_singlescale
dc vlevel 0 1.1 0.01
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = (v(outp) + v(outn))/2
let gain_db = 20*log10(abs(deriv(vod)/deriv(vid)))
setscale vod
wrdata swing.txt gain_db cm
set appendwrite
dc vlevel -0.01 -1.1 -0.01
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm = (v(outp) + v(outn))/2
let gain_db = 20*log10(abs(deriv(vod)/deriv(vid)))
setscale vod
wrdata swing.txt gain_db cm
.endc
.end
