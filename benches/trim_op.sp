* trim_op: input offset at one trim code, from one operating point
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param level=0 insert=0
.include fixtures/static.sp
.include fixtures/static_nodeset.sp

.control
* A failed operating point must stop the run. The transient fallback would otherwise return the
* state after a short transient, with the inductive closures still open, as if it were a DC solution.
optran 1 1 1 1n 2n 0
op
let closure_error = abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)) + abs(v(servo_hold) - v(xdut.xservo.reservoir))
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = (v(ph2) gt 0.9*v(vddd)) and (v(ph2_n) lt 0.1*v(vddd)) and (v(ph1) lt 0.1*v(vddd)) and (v(ph1_n) gt 0.9*v(vddd)) and (v(ph1e) lt 0.1*v(vddd)) and (v(ph1e_n) gt 0.9*v(vddd))
if gates_ok eq 0
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end

* The loop has unity gain at DC, so the differential output is the input offset, sign as seen at the output.
let offset_mv = 1000*(v(outp) - v(outn))
echo "offset_mv = $&offset_mv"
.endc
.end
