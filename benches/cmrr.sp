* cmrr: common-mode rejection at 1 MHz and at DC, with mismatch
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp

.control
* A failed operating point stops the run at once instead of falling back on a long transient.
optran 1 1 1 1n 2n 0

* supply ramp
set dut = xdut.
.include fixtures/supply_ramp.sp

* operating point
op
let closure_error = v(closure)
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = v(gates)
if gates_ok lt 0.5
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end

* differential gain
ac dec 5 10 1e6
let a_dm = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac a_dm_dc find a_dm at=10
meas ac a_dm_1m find a_dm at=1e6
set a_dm_dc = "$&a_dm_dc"
set a_dm_1m = "$&a_dm_1m"

* common mode to differential output
alter vac_n ac = 0.5
ac dec 5 10 1e6
let a_cm = abs((v(outp) - v(outn)) / ((v(inp) + v(inn))/2))
meas ac a_cm_dc find a_cm at=10
meas ac a_cm_1m find a_cm at=1e6
let cmrr_dc_db = 20*log10($a_dm_dc/a_cm_dc)
let cmrr_db = 20*log10($a_dm_1m/a_cm_1m)
echo "cmrr_db = $&cmrr_db"
echo "cmrr_dc_db = $&cmrr_dc_db"
.endc
.end
