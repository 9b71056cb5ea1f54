* ceslope Id-Vg die {{die}} of {{kit}} at {{corner}}
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* SWEEP
vg g 0 0
vd d 0 {{vd_low}}
vsupply vdd 0 {{vdd}}

* PMOS GATE AND DRAIN, REFERRED TO VDD
egate gp vdd g 0 -1
edrain dp vdd d 0 -1

* DEVICES, EACH WITH ITS DRAIN AMMETER
{{devices}}
.control
{{cpu_start}}set filetype=ascii
dc vg 0 {{vdd}} {{step}} vd {{vd_low}} {{vdd}} {{vd_step}}
write die.raw {{vectors}}
{{cpu_end}}rusage space
quit
.endc
.end
