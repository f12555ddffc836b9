* trim_op: input offset at one trim code, from one operating point
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param level=0 insert=0
.include fixtures/static.sp

.control
* Tighter tolerances, so that two solutions of one circuit agree to well under 10 uV. A failed
* operating point stops the run at once instead of falling back on a long transient.
option reltol=1e-4 vntol=1e-7
optran 1 1 1 1n 2n 0

* operating point at the end of a supply ramp
* The fixture's levels follow vdda and the reference current stays steady. Each point starts from
* the one before, and the few steps that do not converge are solved from nothing at their own
* supply. ngspice's op from nothing at full supply failed at some samples.
let vdda_full = @vdda[dc]
let vdda_step = vdda_full/200
dc vdda 0 $&vdda_full $&vdda_step
let points = length(v(outp))
if points ne 201
  echo "error: the supply ramp stopped after $&points of 201 points"
  quit 1
end
let closure_error = vecmax(v(closure))
if closure_error gt 1e-3
  echo "error: a point of the supply ramp is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let last = points - 1
let vdda_end = v(vdda)[last]
if abs(vdda_end - vdda_full) gt 1e-9
  echo "error: the supply ramp ends at $&vdda_end V, not at $&vdda_full V"
  quit 1
end
let gates_ok = v(gates)[last]
if gates_ok lt 0.5
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end

* The loop has unity gain at DC, so the differential output is the input offset, sign as seen at the output.
let offset_mv = 1000*(v(outp)[last] - v(outn)[last])
echo "offset_mv = $&offset_mv"
.endc
.end
