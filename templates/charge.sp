* ceslope charge check {{cell}} {{input}} {{edge}} when {{state}}
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* CELL
{{subckt}}
* RAILS
{{rails}}
* SIDE INPUTS, RAMP AND AMMETER
{{sources}}
vmeter in_ramp in_pin 0
{{instances}}
* CHARGE THROUGH THE AMMETER, INTEGRATED ON 1 PF
bcharge 0 charge i=i(vmeter)
ccharge charge 0 1e-12
.ic v(charge)=0
.control
{{cpu_start}}tran {{step}} {{stop}} 0 {{max_step}}
set filetype=ascii
write charge.raw time v(charge) i(vmeter)
{{cpu_end}}rusage space
quit
.endc
.end
