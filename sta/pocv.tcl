# Single-stage POCV path of ceslope, which sets liberty, verilog, top, slew (ns), load (pF)
# and quantile. POCV mode must be set before the library is read, because setting it later
# crashes OpenSTA 3.1.0.
sta::set_pocv_mode normal
read_liberty $liberty
read_verilog $verilog
link_design $top
set_cmd_units -time ns -capacitance pF

# DRIVE, LOAD AND QUANTILE
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]
sta::set_pocv_quantile $quantile

# REPORTS
foreach edge {rise fall} {
  puts "ceslope-pocv $edge"
  report_checks -${edge}_from [all_inputs] -to [all_outputs] -unconstrained -digits 6
  puts "ceslope-pocv-end $edge"
}
