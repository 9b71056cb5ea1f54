* ceslope arc {{cell}} {{input}} to {{output}} when {{state}} at slew {{slew}}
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
* ONE COPY PER LOAD AND INPUT EDGE
{{instances}}
.tran {{step}} {{stop}} 0 {{max_step}}

* MEASUREMENTS
{{measures}}
.end
