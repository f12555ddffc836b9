* loops_oplist: every node voltage of the loops bench's operating point, for its initial guess
.include fixtures/stage.sp
.include fixtures/loops.sp

.control
op
set width=400
print all > oplist.txt
.endc
.end
