# Id-Vg size plan of sky130

Written by `ceslope devices --kit sky130 --plan`.

| device | W (um) | L (um) | fingers | copies | sqrt(WL) (um) | use |
|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 | 1 | 0.251 | grid |
| sky130_fd_pr__nfet_01v8 | 1 | 0.15 | 1 | 1 | 0.387 | grid |
| sky130_fd_pr__nfet_01v8 | 1 | 0.5 | 1 | 1 | 0.707 | grid |
| sky130_fd_pr__nfet_01v8 | 2 | 1 | 1 | 1 | 1.414 | grid |
| sky130_fd_pr__nfet_01v8 | 5 | 2 | 1 | 1 | 3.162 | grid |
| sky130_fd_pr__nfet_01v8 | 10 | 8 | 1 | 1 | 8.944 | grid |
| sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 | 1 | 0.251 | grid |
| sky130_fd_pr__pfet_01v8 | 1 | 0.15 | 1 | 1 | 0.387 | grid |
| sky130_fd_pr__pfet_01v8 | 1 | 0.5 | 1 | 1 | 0.707 | grid |
| sky130_fd_pr__pfet_01v8 | 2 | 1 | 1 | 1 | 1.414 | grid |
| sky130_fd_pr__pfet_01v8 | 5 | 2 | 1 | 1 | 3.162 | grid |
| sky130_fd_pr__pfet_01v8 | 10 | 8 | 1 | 1 | 8.944 | grid |
| sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | 1 | 1 | 0.251 | grid |
| sky130_fd_pr__nfet_01v8_lvt | 1 | 0.15 | 1 | 1 | 0.387 | grid |
| sky130_fd_pr__nfet_01v8_lvt | 1 | 0.5 | 1 | 1 | 0.707 | grid |
| sky130_fd_pr__nfet_01v8_lvt | 2 | 1 | 1 | 1 | 1.414 | grid |
| sky130_fd_pr__nfet_01v8_lvt | 5 | 2 | 1 | 1 | 3.162 | grid |
| sky130_fd_pr__nfet_01v8_lvt | 10 | 8 | 1 | 1 | 8.944 | grid |
| sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | 0.383 | grid |
| sky130_fd_pr__pfet_01v8_lvt | 1 | 0.35 | 1 | 1 | 0.592 | grid |
| sky130_fd_pr__pfet_01v8_lvt | 1 | 1 | 1 | 1 | 1.000 | grid |
| sky130_fd_pr__pfet_01v8_lvt | 2 | 2 | 1 | 1 | 2.000 | grid |
| sky130_fd_pr__pfet_01v8_lvt | 5 | 4 | 1 | 1 | 4.472 | grid |
| sky130_fd_pr__pfet_01v8_lvt | 10 | 8 | 1 | 1 | 8.944 | grid |
| sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1 | 1 | 0.251 | grid |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | 1 | 0.387 | grid |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.5 | 1 | 1 | 0.707 | grid |
| sky130_fd_pr__pfet_01v8_hvt | 3 | 0.5 | 1 | 1 | 1.225 | grid |
| sky130_fd_pr__pfet_01v8_hvt | 5 | 1 | 1 | 1 | 2.236 | grid |
| sky130_fd_pr__pfet_01v8_hvt | 10 | 1 | 1 | 1 | 3.162 | grid |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1 | 10 | 0.312 | sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__nand3_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1 |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1 | 10 | 0.387 | sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__nand3_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1 |

50 devices per die.
