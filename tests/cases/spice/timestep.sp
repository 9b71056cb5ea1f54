* timestep too small
.model dd d is=1e-14 rs=0 cjo=0 tt=0
v1 a 0 pulse(0 10 1n 1f 1f 1n 2n)
l1 a b 1u
d1 b c dd
d2 c b dd
r1 c 0 1e-9
.options trtol=1e-6 reltol=1e-9 abstol=1e-20 vntol=1e-20
.tran 1p 4n
.measure tran vb max v(b)
.end
