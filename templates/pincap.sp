* ceslope pin capacitance {{cell}} {{input}} when {{state}}
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* CELL
{{subckt}}
* RAILS
{{rails}}
* SIDE INPUTS AND RAMPS
{{sources}}
* ONE COPY PER INPUT EDGE
{{instances}}
.tran {{step}} {{stop}} 0 {{max_step}}

* CHARGE FROM EACH RAMP SOURCE
{{measures}}
.end
