# Id-Vg size plan of sg13g2

Written by `ceslope devices --kit sg13g2 --plan`.

| device | W (um) | L (um) | fingers | copies | sqrt(WL) (um) | use |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15 | 0.13 | 1 | 1 | 0.140 | grid |
| sg13_lv_nmos | 0.5 | 0.13 | 1 | 1 | 0.255 | grid |
| sg13_lv_nmos | 1 | 0.5 | 1 | 1 | 0.707 | grid |
| sg13_lv_nmos | 2 | 1 | 1 | 1 | 1.414 | grid |
| sg13_lv_nmos | 5 | 5 | 1 | 1 | 5.000 | grid |
| sg13_lv_nmos | 10 | 10 | 1 | 1 | 10.000 | grid |
| sg13_lv_pmos | 0.15 | 0.13 | 1 | 1 | 0.140 | grid |
| sg13_lv_pmos | 0.5 | 0.13 | 1 | 1 | 0.255 | grid |
| sg13_lv_pmos | 1 | 0.5 | 1 | 1 | 0.707 | grid |
| sg13_lv_pmos | 2 | 1 | 1 | 1 | 1.414 | grid |
| sg13_lv_pmos | 5 | 5 | 1 | 1 | 5.000 | grid |
| sg13_lv_pmos | 10 | 10 | 1 | 1 | 10.000 | grid |
| sg13_lv_nmos | 0.74 | 0.13 | 1 | 10 | 0.310 | sg13g2_inv_1 |
| sg13_lv_nmos | 1.48 | 0.13 | 2 | 10 | 0.439 | sg13g2_nor2_2 |
| sg13_lv_nmos | 2.22 | 0.13 | 3 | 10 | 0.537 | sg13g2_buf_8 |
| sg13_lv_nmos | 5.92 | 0.13 | 8 | 10 | 0.877 | sg13g2_buf_8 |
| sg13_lv_pmos | 1.12 | 0.13 | 1 | 10 | 0.382 | sg13g2_inv_1 |
| sg13_lv_pmos | 2.24 | 0.13 | 2 | 10 | 0.540 | sg13g2_nor2_2 |
| sg13_lv_pmos | 3.36 | 0.13 | 3 | 10 | 0.661 | sg13g2_buf_8 |
| sg13_lv_pmos | 8.96 | 0.13 | 8 | 10 | 1.079 | sg13g2_buf_8 |

92 devices per die.
