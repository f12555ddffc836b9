* oplist: every node voltage of the static operating point, for the initial guess of the static benches
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp

.control
op
let closure_error = abs(v(cmfb_hold) - v(xdut.vlg)) + abs(v(close_p) - v(inp)) + abs(v(close_n) - v(inn)) + abs(v(servo_hold) - v(xdut.xservo.reservoir))
if closure_error gt 1e-3
  echo "error: the operating point is not a DC solution, its loop closures disagree by $&closure_error V"
  quit 1
end
set width=400
print all > oplist.txt
.endc
.end
