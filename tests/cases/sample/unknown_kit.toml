# There is no kit nokit; the sky130 entry is sound.
[[kit]]
name = "sky130"
corner = "tt_025C_1v80"
dies = 50
cells = ["sky130_fd_sc_hd__inv_1"]

[[kit]]
name = "nokit"
corner = "tt_025C_1v80"
dies = 50
cells = ["sky130_fd_sc_hd__inv_1"]
