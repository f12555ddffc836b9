* swing: incremental gain over the differential output range
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp

.control
op
let gates_ok = (v(ph2) gt 0.9*v(vddd)) and (v(ph2_n) lt 0.1*v(vddd)) and (v(ph1) lt 0.1*v(vddd)) and (v(ph1_n) gt 0.9*v(vddd)) and (v(ph1e) lt 0.1*v(vddd)) and (v(ph1e_n) gt 0.9*v(vddd))
if gates_ok eq 0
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
