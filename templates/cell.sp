* ceslope {{title}}
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* CELL
{{subckt}}
* RAILS
{{rails}}
* INPUTS, EACH A PWL THAT EVERY RUN SETS
{{sources}}
* ONE COPY OF THE CELL AND ITS LOADS
{{instance}}
* RUNS
{{runs}}
.end
