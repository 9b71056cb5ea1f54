* inverter failing measure
.model nch nmos level=1 vto=0.5 kp=100u
.model pch pmos level=1 vto=-0.5 kp=40u
vdd vdd 0 1.8
vin a 0 pulse(0 1.8 1n 20p 20p 2n 4n)
mp y a vdd vdd pch w=2u l=0.18u
mn y a 0 0 nch w=1u l=0.18u
cl y 0 10f
.tran 5p 3n
.measure tran d1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.measure tran d2 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.measure tran ymax max v(y)
.measure tran d3 trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=3
.measure tran t9 when v(y)=5 cross=1
.measure tran bad find v(nonode) at=1n
.end
