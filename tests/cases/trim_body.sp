* trim body title
.include trim_sources.sp
.include /dev/null
xdut src 0 gs_stub
.control
op
print v(src)
.endc
.END
