* oplist: every node voltage of the static operating point, for the initial guess of the static benches
.include ../ip/gs_analog.sp
.include fixtures/stage.sp
.param trim_code=32 level=0 insert=0
.include fixtures/static.sp

.control
op
set width=400
print all > oplist.txt
.endc
.end
