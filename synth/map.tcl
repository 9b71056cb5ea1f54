yosys -import

read_verilog $::env(CESLOPE_DESIGN)
synth -top small -flatten

# The classic script, because ABC's default script fails on a library of a few cells.
abc -liberty $::env(CESLOPE_LIBERTY) -script "+strash;map"
opt_clean -purge

# Gates are written as instances and not as expressions, so a cell that ABC left unmapped
# shows up as a $ cell in the netlist.
write_verilog -noattr -noexpr $::env(CESLOPE_NETLIST)
