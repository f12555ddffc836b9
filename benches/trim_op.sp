* trim_op: input offset at each trim code from code_first to code_last, along one continuation
* The trim bench sets code_first and code_last.
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code={code_first} code_step=1 level=0 insert=0
.include fixtures/static.sp
.csparam sweep_end={100 + code_last - code_first}
.csparam points={4*(code_last - code_first) + 1}

.control
* Tight tolerances, so that two solutions of one circuit agree to well under 10 uV. A failed
* operating point stops the run at once instead of falling back on a long transient.
option reltol=1e-5 vntol=1e-9
optran 1 1 1 1n 2n 0

* code sweep
* The first point is ngspice's operating point at code_first, by gmin and source stepping from
* nothing. Each further unit of vpath adds one to the code in four steps, so every code is solved
* by continuation from its neighbour.
set expected = "$&points"
dc vpath 100 $&sweep_end 0.25
let closure_error = vecmax(abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)))
if closure_error gt 1e-3
  echo "error: a point of the code sweep is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
let swept = length(v(outp))
if swept ne $expected
  echo "error: the code sweep has $&swept points, expected $expected"
  quit 1
end
let gates_ok = (vecmin(v(ph2) - 0.9*v(vddd)) gt 0) and (vecmax(v(ph2_n) - 0.1*v(vddd)) lt 0) and (vecmax(v(ph1) - 0.1*v(vddd)) lt 0) and (vecmin(v(ph1_n) - 0.9*v(vddd)) gt 0) and (vecmax(v(ph1e) - 0.1*v(vddd)) lt 0) and (vecmin(v(ph1e_n) - 0.9*v(vddd)) gt 0)
if gates_ok eq 0
  echo "error: switch gates are not at their amplify-phase levels"
  quit 1
end

* The loop has unity gain at DC, so the differential output is the input offset, sign as seen at the output.
let offset = 1000*(v(outp) - v(outn))
let code = v(code)
let index = 0
while index lt swept
  let code_here = code[index]
  let offset_here = offset[index]
  echo "offset_mv $&code_here = $&offset_here"
  let index = index + 4
end
.endc
.end
