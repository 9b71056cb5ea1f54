# sg13g2 has no sg13g2_nor2_9; the sky130 entry is sound.
[[kit]]
name = "sky130"
corner = "tt_025C_1v80"
dies = 50
cells = ["sky130_fd_sc_hd__inv_1"]

[[kit]]
name = "sg13g2"
corner = "typ_1p20V_25C"
dies = 50
cells = ["sg13g2_inv_1", "sg13g2_nor2_9"]
