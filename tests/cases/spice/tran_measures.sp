* inverter transient
.model nch nmos level=1 vto=0.5 kp=100u
.model pch pmos level=1 vto=-0.5 kp=40u
vdd vdd 0 1.8
vin a 0 pulse(0 1.8 1n 20p 20p 2n 4n)
mp y a vdd vdd pch w=2u l=0.18u
mn y a 0 0 nch w=1u l=0.18u
cl y 0 10f
.measure tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.measure tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.measure tran trise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.measure tran ymax max v(y)
.measure tran yavg avg v(y) from=1n to=3n
.measure tran tcross when v(y)=0.9 cross=1
.measure tran yat find v(y) at=2n
.measure tran qdd integ i(vdd) from=1n to=3n
.measure tran tmax max_at v(y)
.measure tran tsum param='tphl+tplh'
.control
set filetype=ascii
tran 100p 5n
write tran.raw v(a) v(y)
quit
.endc
.end
