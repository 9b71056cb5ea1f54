# Index points of the committed Liberty, converted from ns and pF to seconds and farads.
# The side inputs are held at the levels given, true for the supply.

# SKY130 HD, TT 25 C 1.8 V
[[point]]
kit = "sky130"
cell = "sky130_fd_sc_hd__nand3_4"
input = "A"
output = "Y"
side = { B = true, C = true }
slew = 23.0506e-12 # second slew, second load
load = 1.5647e-15

[[point]]
kit = "sky130"
cell = "sky130_fd_sc_hd__a21oi_1"
input = "B1"
output = "Y"
side = { A1 = false, A2 = true }
slew = 202.3925e-12 # fifth slew, sixth load
load = 6.0897e-15

[[point]]
kit = "sky130"
cell = "sky130_fd_sc_hd__inv_1"
input = "A"
output = "Y"
side = {}
slew = 1.5e-9 # last slew, last load
load = 181.284e-15

# SG13G2, TYP 25 C 1.2 V
[[point]]
kit = "sg13g2"
cell = "sg13g2_nor2_2"
input = "A"
output = "Y"
side = { B = false }
slew = 38.1e-12 # second slew, second load
load = 3.8e-15

[[point]]
kit = "sg13g2"
cell = "sg13g2_buf_8"
input = "A"
output = "X"
side = {}
slew = 329.4e-12 # fourth slew, fourth load
load = 64.8e-15

[[point]]
kit = "sg13g2"
cell = "sg13g2_inv_1"
input = "A"
output = "Y"
side = {}
slew = 2.5074e-9 # last slew, last load
load = 300e-15
