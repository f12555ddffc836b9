* trim_op: input offset at one trim code, from one operating point
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param level=0 insert=0
.include fixtures/static.sp

.control
op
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
