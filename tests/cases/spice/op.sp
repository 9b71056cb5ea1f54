* rc divider operating point
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
.control
set filetype=ascii
op
write op.raw v(in) v(out) i(v1)
quit
.endc
.end
