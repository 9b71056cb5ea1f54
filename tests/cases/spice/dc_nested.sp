* inverter nested dc sweep
.model nch nmos level=1 vto=0.5 kp=100u
.model pch pmos level=1 vto=-0.5 kp=40u
vdd vdd 0 1.8
vin a 0 0
mp y a vdd vdd pch w=2u l=0.18u
mn y a 0 0 nch w=1u l=0.18u
.measure dc vswitch when v(y)=0.9
.measure dc ymin min v(y)
.control
set filetype=ascii
dc vin 0 1.8 0.6 vdd 1.6 1.8 0.2
write dc_nested.raw v(a) v(y)
quit
.endc
.end
