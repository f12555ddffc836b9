* trim body title
.include trim_sources.sp
.include /dev/null
xdut src 0 gs_stub
.control
op
let offset_mv = 1e3 * v(src) + {trim_code}
print offset_mv
.endc
.END

