* ceslope reference {{cell}} {{input}} to {{output}}, one transient
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* CELL
{{subckt}}
* RAILS
{{rails}}
* SIDE INPUTS AT DC, RAMP FROM 0 AT 50 PS
{{sources}}
* CELL UNDER TEST AND LOAD
{{instance}}
c_load out 0 {{load}}
.tran {{step}} {{stop}} 0 {{step}}

* MEASUREMENTS
.measure tran delay trig v(in_ramp) val={{input_level}} {{input_edge}}=1 targ v(out) val={{output_level}} {{output_edge}}=1
.measure tran slew trig v(out) val={{slew_first}} {{output_edge}}=1 targ v(out) val={{slew_second}} {{output_edge}}=1
.end
