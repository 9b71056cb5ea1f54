* ceslope {{title}}
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* CELLS
{{subckts}}
* RAILS AND SIDE LEVELS
{{rails}}
* PATH INPUTS, EACH A PWL THAT EVERY RUN SETS
{{sources}}
* STAGES, WIRES AND LOADS
{{stages}}
* RUNS
{{runs}}
.end
