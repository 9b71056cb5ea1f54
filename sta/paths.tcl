# Timed paths of ceslope check-paths, which sets liberty, verilog, spef, top, slew (ns),
# load (pF) and paths, and reads one report per path and input edge between marker lines.
# The units are set after the library, because read_liberty replaces them.
read_liberty $liberty
set_cmd_units -time ns -capacitance pF
read_verilog $verilog
link_design $top
read_spef $spef

# DRIVE AND LOADS
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# REPORTS
foreach path $paths {
  foreach edge {rise fall} {
    puts "ceslope-path $path $edge"
    report_checks -${edge}_from [get_ports in_$path] -to [get_ports out_$path] -unconstrained \
      -fields {slew cap input_pins} -digits 6
    puts "ceslope-path-end $path $edge"
  }
}
