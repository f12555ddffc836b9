* insert: the offset reading of the trim benches returns an offset inserted in the loop
* The deck of the trim benches (trim_op) reads the input offset as the differential output of the
* static fixture. Here a known offset is inserted in series with the p-side feedback path, and the
* reading must move by that offset, in both directions. A fixture that pinned the outputs together
* would read no change.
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

* Tighter tolerances, so that two solutions of one circuit agree to well under 10 uV.
option reltol=1e-4 vntol=1e-7

* inserted offsets
* The inserted source lowers inp by insert, so the loop drives outp - outn by -insert. Each sweep
* starts from the operating point at the nominal state, solved from the ramp's nodesets, and each
* reading is the change along the sweep, by continuation.
dc vinsert 0 5m 1m
let closure_error = vecmax(v(closure))
if closure_error gt 1e-3
  echo "error: a point of the insert sweep is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = vecmin(v(gates))
if gates_ok lt 0.5
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
let points = length(v(outp))
if points ne 6
  echo "error: the insert sweep stopped after $&points of 6 points"
  quit 1
end
let readback = -1000*((v(outp) - v(outn)) - (v(outp)[0] - v(outn)[0]))
let last = length(readback) - 1
let readback_pos = readback[last]
echo "insert_pos_readback_mv = $&readback_pos"
dc vinsert 0 -5m -1m
let closure_error = vecmax(v(closure))
if closure_error gt 1e-3
  echo "error: a point of the insert sweep is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let gates_ok = vecmin(v(gates))
if gates_ok lt 0.5
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end
let points = length(v(outp))
if points ne 6
  echo "error: the insert sweep stopped after $&points of 6 points"
  quit 1
end
let readback = -1000*((v(outp) - v(outn)) - (v(outp)[0] - v(outn)[0]))
let last = length(readback) - 1
let readback_neg = readback[last]
echo "insert_neg_readback_mv = $&readback_neg"
.endc
.end
