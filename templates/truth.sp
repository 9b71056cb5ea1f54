* ceslope truth table {{cell}} at {{corner}}
{{models}}
.temp {{temp}}
.option {{options}}
.option seed={{seed}}

* CELL
{{subckt}}
* RAILS
{{rails}}
* ONE COPY PER INPUT VECTOR
{{instances}}
.control
{{cpu_start}}set filetype=ascii
op
write truth.raw {{vectors}}
{{cpu_end}}rusage space
quit
.endc
.end
