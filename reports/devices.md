# Mismatch statistics of the Id-Vg dies

Every die holds every grid size of the kit once and every transistor size of the cells ten times, and each copy draws its own mismatch. The five threshold definitions of the constant-slope paper are extracted from every curve, and the spread is taken over the mismatch dies alone. The files beside each run (statistics.csv, pairs.csv and cell-sigma.csv in build/devices/KIT/CORNER/) hold every figure. This file is written by `ceslope statistics --summary`.

## sg13g2 at typ_1p20V_25C

These figures come from 200 mismatch dies, written by `ceslope devices --kit sg13g2 --corner typ_1p20V_25C --dies 200`, with Vth_sl at S_th 0.4 V/decade, low Vd 0.05 V and high Vd 1.2 V. A sigma from 200 samples carries a standard error of 5.0%, and one from the 2000 samples of a cell size 1.6%.

### Sigma x sqrt(LW) at high Vd (mV um)

| device | W/L (um) | sqrt(LW) (um) | samples | vth_sl(0.4) | vth_cw | vth_clw | vth_beta | smallest first |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 0.140 | 200 | 4.425 | 4.284 | 4.288 | 4.337 | cw < clw < beta < sl |
| sg13_lv_nmos | 0.5/0.13 | 0.255 | 200 | 4.032 | 3.988 | 4.000 | 4.033 | cw < clw < sl < beta |
| sg13_lv_nmos | 1/0.5 | 0.707 | 200 | 3.909 | 3.905 | 3.905 | 3.909 | cw < clw < beta < sl |
| sg13_lv_nmos | 2/1 | 1.414 | 200 | 3.897 | 3.897 | 3.897 | 3.897 | sl < beta < cw < clw |
| sg13_lv_nmos | 5/5 | 5.000 | 200 | 4.138 | 4.154 | 4.148 | 4.138 | sl < beta < clw < cw |
| sg13_lv_nmos | 10/10 | 10.000 | 200 | 4.132 | 4.146 | 4.138 | 4.132 | beta < sl < clw < cw |
| sg13_lv_pmos | 0.15/0.13 | 0.140 | 200 | 2.458 | 2.100 | 2.137 | 2.343 | cw < clw < beta < sl |
| sg13_lv_pmos | 0.5/0.13 | 0.255 | 200 | 2.477 | 2.490 | 2.489 | 2.477 | sl < beta < clw < cw |
| sg13_lv_pmos | 1/0.5 | 0.707 | 200 | 2.295 | 2.293 | 2.294 | 2.295 | cw < clw < sl < beta |
| sg13_lv_pmos | 2/1 | 1.414 | 200 | 2.309 | 2.320 | 2.320 | 2.309 | sl < beta < cw < clw |
| sg13_lv_pmos | 5/5 | 5.000 | 200 | 2.232 | 2.233 | 2.226 | 2.232 | clw < sl < beta < cw |
| sg13_lv_pmos | 10/10 | 10.000 | 200 | 2.163 | 2.220 | 2.177 | 2.163 | sl < beta < clw < cw |

Vth_sl and Vth_beta both spread less than both constant-current forms, the ranking of the constant-slope paper (Figure 8), at 6 of 12 grid sizes of sg13g2.

### Offsets from Vth_sl

| device | W/L (um) | Vth_sl - Vth_gmmax at 0.05 V, mean (V) | sigma (mV) | Vth_sl - Vth_beta at 1.2 V, mean (V) | sigma (mV) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 0.1534 | 2.458 | 0.3297 | 3.159 |
| sg13_lv_nmos | 0.5/0.13 | 0.1422 | 0.736 | 0.3471 | 0.022 |
| sg13_lv_nmos | 1/0.5 | 0.1637 | 0.042 | 0.3464 | 0.009 |
| sg13_lv_nmos | 2/1 | 0.1650 | 0.011 | 0.3452 | 0.004 |
| sg13_lv_nmos | 5/5 | 0.1650 | 0.001 | 0.3442 | 0.000 |
| sg13_lv_nmos | 10/10 | 0.1648 | 0.000 | 0.3441 | 0.000 |
| sg13_lv_pmos | 0.15/0.13 | 0.1697 | 1.853 | 0.3463 | 1.939 |
| sg13_lv_pmos | 0.5/0.13 | 0.1614 | 0.329 | 0.3455 | 0.144 |
| sg13_lv_pmos | 1/0.5 | 0.1691 | 0.021 | 0.3473 | 0.004 |
| sg13_lv_pmos | 2/1 | 0.1705 | 0.004 | 0.3475 | 0.001 |
| sg13_lv_pmos | 5/5 | 0.1708 | 0.000 | 0.3474 | 0.000 |
| sg13_lv_pmos | 10/10 | 0.1708 | 0.000 | 0.3474 | 0.000 |

The constant-slope paper reports 0.21 to 0.22 V and 0.33 to 0.34 V on its 65 nm devices (Section 3.1). They are printed as context for another process, not as limits.

### Correlation of each definition with Vth_sl

| device | W/L (um) | vth_cw low | vth_clw low | vth_gmmax low | vth_cw high | vth_clw high | vth_beta high |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 0.998 | 0.999 | 0.997 | 0.988 | 0.989 | 0.995 |
| sg13_lv_nmos | 0.5/0.13 | 0.996 | 0.996 | 0.999 | 0.995 | 0.996 | 1.000 |
| sg13_lv_nmos | 1/0.5 | 0.998 | 0.998 | 1.000 | 0.999 | 0.998 | 1.000 |
| sg13_lv_nmos | 2/1 | 0.998 | 0.998 | 1.000 | 0.998 | 0.998 | 1.000 |
| sg13_lv_nmos | 5/5 | 0.996 | 0.998 | 1.000 | 0.997 | 0.999 | 1.000 |
| sg13_lv_nmos | 10/10 | 0.994 | 0.999 | 1.000 | 0.997 | 0.999 | 1.000 |
| sg13_lv_pmos | 0.15/0.13 | 0.953 | 0.983 | 0.995 | 0.897 | 0.936 | 0.995 |
| sg13_lv_pmos | 0.5/0.13 | 0.991 | 0.988 | 0.999 | 0.992 | 0.992 | 1.000 |
| sg13_lv_pmos | 1/0.5 | 0.995 | 0.994 | 1.000 | 0.997 | 0.996 | 1.000 |
| sg13_lv_pmos | 2/1 | 0.995 | 0.995 | 1.000 | 0.996 | 0.996 | 1.000 |
| sg13_lv_pmos | 5/5 | 0.967 | 0.994 | 1.000 | 0.988 | 0.996 | 1.000 |
| sg13_lv_pmos | 10/10 | 0.891 | 0.993 | 1.000 | 0.977 | 0.995 | 1.000 |

### Cell sizes

| device | W/L (um) | fingers | samples | sigma Vth_sl (mV) | sigma x sqrt(LW) (mV um) | sigma ln(gm_max) (%) | correlation |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.74/0.13 | 1 | 2000 | 12.716 | 3.944 | 1.717 | 0.149 |
| sg13_lv_nmos | 1.48/0.13 | 2 | 2000 | 9.218 | 4.043 | 1.398 | 0.271 |
| sg13_lv_nmos | 2.22/0.13 | 3 | 2000 | 7.955 | 4.274 | 1.302 | 0.306 |
| sg13_lv_nmos | 5.92/0.13 | 8 | 2000 | 5.478 | 4.805 | 1.163 | 0.537 |
| sg13_lv_pmos | 1.12/0.13 | 1 | 2000 | 5.844 | 2.230 | 2.304 | -0.114 |
| sg13_lv_pmos | 2.24/0.13 | 2 | 2000 | 4.068 | 2.195 | 2.177 | -0.154 |
| sg13_lv_pmos | 3.36/0.13 | 3 | 2000 | 3.420 | 2.261 | 2.212 | -0.200 |
| sg13_lv_pmos | 8.96/0.13 | 8 | 2000 | 2.159 | 2.331 | 2.157 | -0.298 |

### Extraction failures

No extraction failed among the 165600 figures of the mismatch dies.

## sky130 at tt_025C_1v80

These figures come from 200 mismatch dies, written by `ceslope devices --kit sky130 --corner tt_025C_1v80 --dies 200`, with Vth_sl at S_th 0.4 V/decade, low Vd 0.05 V and high Vd 1.8 V. A sigma from 200 samples carries a standard error of 5.0%, and one from the 2000 samples of a cell size 1.6%.

### Sigma x sqrt(LW) at high Vd (mV um)

| device | W/L (um) | sqrt(LW) (um) | samples | vth_sl(0.4) | vth_cw | vth_clw | vth_beta | smallest first |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 0.251 | 200 | 14.244 | 14.427 | 14.455 | 14.225 | beta < sl < cw < clw |
| sky130_fd_pr__nfet_01v8 | 1/0.15 | 0.387 | 200 | 7.799 | 7.886 | 7.890 | 7.816 | sl < beta < cw < clw |
| sky130_fd_pr__nfet_01v8 | 1/0.5 | 0.707 | 200 | 4.991 | 5.105 | 5.105 | 5.055 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8 | 2/1 | 1.414 | 200 | 3.954 | 4.068 | 4.068 | 4.006 | sl < beta < cw < clw |
| sky130_fd_pr__nfet_01v8 | 5/2 | 3.162 | 200 | 3.686 | 3.765 | 3.764 | 3.726 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8 | 10/8 | 8.944 | 200 | 3.132 | 3.216 | 3.210 | 3.168 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.251 | 200 | 5.636 | 5.609 | 5.626 | 5.576 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8 | 1/0.15 | 0.387 | 200 | 5.388 | 5.239 | 5.239 | 5.176 | beta < clw < cw < sl |
| sky130_fd_pr__pfet_01v8 | 1/0.5 | 0.707 | 200 | 5.925 | 6.032 | 6.034 | 5.923 | beta < sl < cw < clw |
| sky130_fd_pr__pfet_01v8 | 2/1 | 1.414 | 200 | 5.173 | 5.289 | 5.289 | 5.175 | sl < beta < cw < clw |
| sky130_fd_pr__pfet_01v8 | 5/2 | 3.162 | 200 | 5.686 | 5.829 | 5.824 | 5.689 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8 | 10/8 | 8.944 | 200 | 5.321 | 5.478 | 5.440 | 5.320 | beta < sl < clw < cw |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.251 | 200 | 4.452 | 4.516 | 4.506 | 4.535 | sl < clw < cw < beta |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.15 | 0.387 | 200 | 4.943 | 5.018 | 5.008 | 5.026 | sl < clw < cw < beta |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.5 | 0.707 | 200 | 5.002 | 5.165 | 5.163 | 5.106 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8_lvt | 2/1 | 1.414 | 200 | 5.263 | 5.435 | 5.435 | 5.342 | sl < beta < cw < clw |
| sky130_fd_pr__nfet_01v8_lvt | 5/2 | 3.162 | 200 | 4.985 | 5.158 | 5.157 | 5.045 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8_lvt | 10/8 | 8.944 | 200 | 5.536 | 5.772 | 5.770 | 5.446 | beta < sl < clw < cw |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 0.383 | 200 | 10.660 | 9.988 | 9.806 | 5.444 | beta < clw < cw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 1/0.35 | 0.592 | 200 | 9.997 | 9.525 | 9.368 | 6.270 | beta < clw < cw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 1/1 | 1.000 | 200 | 9.840 | 9.254 | 9.254 | 4.341 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 2/2 | 2.000 | 200 | 10.794 | 10.087 | 10.231 | 4.266 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 5/4 | 4.472 | 200 | 9.401 | 8.565 | 8.919 | 3.103 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 10/8 | 8.944 | 200 | 10.263 | 9.125 | 9.852 | 3.618 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 0.251 | 200 | 4.971 | 5.086 | 5.076 | 5.006 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.387 | 200 | 5.085 | 5.235 | 5.187 | 5.177 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.5 | 0.707 | 200 | 5.142 | 5.252 | 5.254 | 5.148 | sl < beta < cw < clw |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.5 | 1.225 | 200 | 5.158 | 5.229 | 5.228 | 5.151 | beta < sl < clw < cw |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 2.236 | 200 | 5.336 | 5.447 | 5.447 | 5.342 | sl < beta < cw < clw |
| sky130_fd_pr__pfet_01v8_hvt | 10/1 | 3.162 | 200 | 5.184 | 5.299 | 5.299 | 5.173 | beta < sl < cw < clw |

Vth_sl and Vth_beta both spread less than both constant-current forms, the ranking of the constant-slope paper (Figure 8), at 20 of 30 grid sizes of sky130.

### Offsets from Vth_sl

| device | W/L (um) | Vth_sl - Vth_gmmax at 0.05 V, mean (V) | sigma (mV) | Vth_sl - Vth_beta at 1.8 V, mean (V) | sigma (mV) |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 0.1736 | 0.042 | 0.3263 | 0.083 |
| sky130_fd_pr__nfet_01v8 | 1/0.15 | 0.1726 | 0.055 | 0.3283 | 0.046 |
| sky130_fd_pr__nfet_01v8 | 1/0.5 | 0.1709 | 0.086 | 0.3396 | 0.091 |
| sky130_fd_pr__nfet_01v8 | 2/1 | 0.1703 | 0.046 | 0.3417 | 0.036 |
| sky130_fd_pr__nfet_01v8 | 5/2 | 0.1738 | 0.001 | 0.3336 | 0.013 |
| sky130_fd_pr__nfet_01v8 | 10/8 | 0.1735 | 0.001 | 0.3399 | 0.004 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.1537 | 1.958 | 0.3471 | 0.250 |
| sky130_fd_pr__pfet_01v8 | 1/0.15 | 0.1512 | 1.609 | 0.3448 | 0.549 |
| sky130_fd_pr__pfet_01v8 | 1/0.5 | 0.1653 | 0.112 | 0.3475 | 0.003 |
| sky130_fd_pr__pfet_01v8 | 2/1 | 0.1656 | 0.057 | 0.3475 | 0.001 |
| sky130_fd_pr__pfet_01v8 | 5/2 | 0.1665 | 0.021 | 0.3475 | 0.001 |
| sky130_fd_pr__pfet_01v8 | 10/8 | 0.1663 | 0.005 | 0.3475 | 0.001 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.1738 | 0.025 | 0.3074 | 0.331 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.15 | 0.1738 | 0.028 | 0.3129 | 0.216 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.5 | 0.1701 | 0.171 | 0.3395 | 0.148 |
| sky130_fd_pr__nfet_01v8_lvt | 2/1 | 0.1712 | 0.066 | 0.3433 | 0.056 |
| sky130_fd_pr__nfet_01v8_lvt | 5/2 | 0.1717 | 0.023 | 0.3459 | 0.019 |
| sky130_fd_pr__nfet_01v8_lvt | 10/8 | 0.1689 | 0.019 | 0.3472 | 0.010 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | -0.0346 | 20.034 | 0.2645 | 13.626 |
| sky130_fd_pr__pfet_01v8_lvt | 1/0.35 | 0.0100 | 11.100 | 0.3004 | 6.307 |
| sky130_fd_pr__pfet_01v8_lvt | 1/1 | -0.0229 | 7.789 | 0.2406 | 5.500 |
| sky130_fd_pr__pfet_01v8_lvt | 2/2 | -0.0249 | 4.479 | 0.2341 | 3.264 |
| sky130_fd_pr__pfet_01v8_lvt | 5/4 | -0.0309 | 1.870 | 0.2248 | 1.408 |
| sky130_fd_pr__pfet_01v8_lvt | 10/8 | -0.0134 | 1.010 | 0.2400 | 0.743 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 0.1568 | 2.389 | 0.3474 | 0.159 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.1606 | 1.233 | 0.3466 | 0.239 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.5 | 0.1665 | 0.091 | 0.3475 | 0.008 |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.5 | 0.1615 | 0.089 | 0.3475 | 0.006 |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 0.1678 | 0.012 | 0.3473 | 0.003 |
| sky130_fd_pr__pfet_01v8_hvt | 10/1 | 0.1685 | 0.008 | 0.3472 | 0.003 |

The constant-slope paper reports 0.21 to 0.22 V and 0.33 to 0.34 V on its 65 nm devices (Section 3.1). They are printed as context for another process, not as limits.

### Correlation of each definition with Vth_sl

| device | W/L (um) | vth_cw low | vth_clw low | vth_gmmax low | vth_cw high | vth_clw high | vth_beta high |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8 | 1/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8 | 1/0.5 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8 | 2/1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8 | 5/2 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8 | 10/8 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 1/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 1/0.5 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 2/1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 5/2 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 10/8 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.5 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 2/1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 5/2 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 10/8 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 1.000 | 1.000 | 0.997 | 1.000 | 1.000 | 0.999 |
| sky130_fd_pr__pfet_01v8_lvt | 1/0.35 | 1.000 | 1.000 | 0.999 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_lvt | 1/1 | 1.000 | 1.000 | 0.999 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_lvt | 2/2 | 1.000 | 1.000 | 0.999 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_lvt | 5/4 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_lvt | 10/8 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.5 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.5 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8_hvt | 10/1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

### Cell sizes

| device | W/L (um) | fingers | samples | sigma Vth_sl (mV) | sigma x sqrt(LW) (mV um) | sigma ln(gm_max) (%) | correlation |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 1 | 2000 | 31.625 | 9.875 | 1.106 | -0.999 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 1 | 2000 | 12.749 | 4.938 | 0.166 | 0.991 |

### Extraction failures

No extraction failed among the 90000 figures of the mismatch dies.
