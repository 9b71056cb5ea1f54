# sg13g2 has no corner typ_1p50V_25C; the sky130 entry is sound.
[[kit]]
name = "sky130"
corner = "tt_025C_1v80"
dies = 50
cells = ["sky130_fd_sc_hd__inv_1"]

[[kit]]
name = "sg13g2"
corner = "typ_1p50V_25C"
dies = 50
cells = ["sg13g2_inv_1"]
