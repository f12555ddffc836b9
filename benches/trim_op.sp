* trim_op: input offset at one trim code, from one operating point
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param level=0 insert=0
.include fixtures/static.sp

.control
* A failed operating point stops the run at once instead of falling back on a long transient.
optran 1 1 1 1n 2n 0

* supply ramp
set dut = xdut.
.include fixtures/supply_ramp.sp

* operating point
* Tighter tolerances, so that two solutions of one circuit agree to well under 10 uV.
option reltol=1e-4 vntol=1e-7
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

* The loop has unity gain at DC, so the differential output is the input offset, sign as seen at the output.
let offset_mv = 1000*(v(outp) - v(outn))
echo "offset_mv = $&offset_mv"
.endc
.end
