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
.control
tran {{step}} {{stop}} 0 {{max_step}}
set filetype=ascii
write charge.raw time i(vmeter)
quit
.endc
.end
