read_liberty $::env(CESLOPE_LIBERTY)

# Reports in ns and loads in pF whatever the library's units, set after the library because
# read_liberty replaces them.
set_cmd_units -time ns -capacitance pF

read_verilog $::env(CESLOPE_NETLIST)
link_design small

# CONSTRAINTS
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.002 [all_outputs]

report_checks -path_delay max -digits 4
