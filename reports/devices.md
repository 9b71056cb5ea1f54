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
| sg13_lv_nmos | 2/1 | 1.414 | 200 | 3.897 | 3.897 | 3.897 | 3.897 | beta < sl < cw < clw |
| sg13_lv_nmos | 5/5 | 5.000 | 200 | 4.138 | 4.154 | 4.148 | 4.138 | sl < beta < clw < cw |
| sg13_lv_nmos | 10/10 | 10.000 | 200 | 4.132 | 4.146 | 4.138 | 4.132 | sl < beta < clw < cw |
| sg13_lv_pmos | 0.15/0.13 | 0.140 | 200 | 2.458 | 2.100 | 2.137 | 2.343 | cw < clw < beta < sl |
| sg13_lv_pmos | 0.5/0.13 | 0.255 | 200 | 2.477 | 2.490 | 2.489 | 2.477 | sl < beta < clw < cw |
| sg13_lv_pmos | 1/0.5 | 0.707 | 200 | 2.295 | 2.293 | 2.294 | 2.295 | cw < clw < sl < beta |
| sg13_lv_pmos | 2/1 | 1.414 | 200 | 2.309 | 2.320 | 2.320 | 2.309 | sl < beta < cw < clw |
| sg13_lv_pmos | 5/5 | 5.000 | 200 | 2.232 | 2.233 | 2.226 | 2.233 | clw < sl < beta < cw |
| sg13_lv_pmos | 10/10 | 10.000 | 200 | 2.163 | 2.220 | 2.177 | 2.164 | sl < beta < clw < cw |

Vth_sl and Vth_beta both spread less than both constant-current forms, the ranking of the constant-slope paper (Figure 8), at 6 of 12 grid sizes of sg13g2.

### Offsets from Vth_sl

| device | W/L (um) | Vth_sl - Vth_gmmax at 0.05 V, mean (V) | sigma (mV) | Vth_sl - Vth_beta at 1.2 V, mean (V) | sigma (mV) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 0.1533 | 2.456 | 0.3296 | 3.166 |
| sg13_lv_nmos | 0.5/0.13 | 0.1421 | 0.735 | 0.3470 | 0.022 |
| sg13_lv_nmos | 1/0.5 | 0.1635 | 0.041 | 0.3463 | 0.009 |
| sg13_lv_nmos | 2/1 | 0.1648 | 0.011 | 0.3451 | 0.004 |
| sg13_lv_nmos | 5/5 | 0.1649 | 0.001 | 0.3441 | 0.001 |
| sg13_lv_nmos | 10/10 | 0.1647 | 0.000 | 0.3440 | 0.000 |
| sg13_lv_pmos | 0.15/0.13 | 0.1695 | 1.847 | 0.3462 | 1.944 |
| sg13_lv_pmos | 0.5/0.13 | 0.1613 | 0.328 | 0.3454 | 0.144 |
| sg13_lv_pmos | 1/0.5 | 0.1690 | 0.021 | 0.3472 | 0.004 |
| sg13_lv_pmos | 2/1 | 0.1704 | 0.004 | 0.3474 | 0.001 |
| sg13_lv_pmos | 5/5 | 0.1707 | 0.000 | 0.3473 | 0.000 |
| sg13_lv_pmos | 10/10 | 0.1706 | 0.000 | 0.3473 | 0.000 |

The constant-slope paper reports 0.21 to 0.22 V and 0.33 to 0.34 V on its 65 nm devices (Section 3.1). They are printed as context for another process, not as limits.

### Correlation and slope of each definition against Vth_sl

The slope is the least-squares slope of the definition on Vth_sl at the same Vd over the mismatch samples, in mV per mV. A definition can follow Vth_sl at a correlation of 1.000 and still move by less than Vth_sl does.

| device | W/L (um) | vth_cw low | slope | vth_clw low | slope | vth_gmmax low | slope | vth_cw high | slope | vth_clw high | slope | vth_beta high | slope |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 0.998 | 0.993 | 0.999 | 0.996 | 0.997 | 1.006 | 0.988 | 0.956 | 0.989 | 0.959 | 0.995 | 0.975 |
| sg13_lv_nmos | 0.5/0.13 | 0.996 | 0.983 | 0.996 | 0.988 | 0.999 | 1.011 | 0.995 | 0.984 | 0.996 | 0.988 | 1.000 | 1.000 |
| sg13_lv_nmos | 1/0.5 | 0.998 | 0.997 | 0.998 | 0.997 | 1.000 | 1.000 | 0.999 | 0.998 | 0.998 | 0.998 | 1.000 | 1.000 |
| sg13_lv_nmos | 2/1 | 0.998 | 0.998 | 0.998 | 0.998 | 1.000 | 1.000 | 0.998 | 0.999 | 0.998 | 0.999 | 1.000 | 1.000 |
| sg13_lv_nmos | 5/5 | 0.996 | 1.002 | 0.998 | 1.001 | 1.000 | 1.000 | 0.997 | 1.001 | 0.999 | 1.001 | 1.000 | 1.000 |
| sg13_lv_nmos | 10/10 | 0.994 | 1.000 | 0.999 | 1.000 | 1.000 | 1.000 | 0.997 | 1.000 | 0.999 | 1.000 | 1.000 | 1.000 |
| sg13_lv_pmos | 0.15/0.13 | 0.953 | 0.870 | 0.983 | 0.921 | 0.995 | 1.045 | 0.897 | 0.766 | 0.936 | 0.814 | 0.995 | 0.948 |
| sg13_lv_pmos | 0.5/0.13 | 0.991 | 0.969 | 0.988 | 0.966 | 0.999 | 0.996 | 0.992 | 0.996 | 0.992 | 0.997 | 1.000 | 1.000 |
| sg13_lv_pmos | 1/0.5 | 0.995 | 0.994 | 0.994 | 0.993 | 1.000 | 1.000 | 0.997 | 0.996 | 0.996 | 0.995 | 1.000 | 1.000 |
| sg13_lv_pmos | 2/1 | 0.995 | 1.001 | 0.995 | 1.001 | 1.000 | 1.000 | 0.996 | 1.001 | 0.996 | 1.001 | 1.000 | 1.000 |
| sg13_lv_pmos | 5/5 | 0.967 | 0.980 | 0.994 | 0.992 | 1.000 | 1.000 | 0.988 | 0.989 | 0.995 | 0.993 | 1.000 | 1.000 |
| sg13_lv_pmos | 10/10 | 0.891 | 1.005 | 0.993 | 1.001 | 1.000 | 1.000 | 0.977 | 1.003 | 0.995 | 1.001 | 1.000 | 1.000 |

### Cell sizes

| device | W/L (um) | fingers | samples | sigma Vth_sl (mV) | sigma x sqrt(LW) (mV um) | sigma ln(gm_max) (%) | correlation |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.74/0.13 | 1 | 2000 | 12.716 | 3.944 | 1.717 | 0.149 |
| sg13_lv_nmos | 1.48/0.13 | 2 | 2000 | 9.218 | 4.043 | 1.399 | 0.271 |
| sg13_lv_nmos | 2.22/0.13 | 3 | 2000 | 7.955 | 4.274 | 1.302 | 0.306 |
| sg13_lv_nmos | 5.92/0.13 | 8 | 2000 | 5.478 | 4.806 | 1.163 | 0.537 |
| sg13_lv_pmos | 1.12/0.13 | 1 | 2000 | 5.844 | 2.230 | 2.305 | -0.114 |
| sg13_lv_pmos | 2.24/0.13 | 2 | 2000 | 4.068 | 2.195 | 2.177 | -0.154 |
| sg13_lv_pmos | 3.36/0.13 | 3 | 2000 | 3.420 | 2.261 | 2.212 | -0.200 |
| sg13_lv_pmos | 8.96/0.13 | 8 | 2000 | 2.159 | 2.331 | 2.158 | -0.298 |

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
| sky130_fd_pr__nfet_01v8 | 10/8 | 8.944 | 200 | 3.131 | 3.216 | 3.210 | 3.168 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.251 | 200 | 5.636 | 5.609 | 5.626 | 5.576 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8 | 1/0.15 | 0.387 | 200 | 5.388 | 5.239 | 5.239 | 5.176 | beta < clw < cw < sl |
| sky130_fd_pr__pfet_01v8 | 1/0.5 | 0.707 | 200 | 5.925 | 6.032 | 6.034 | 5.923 | beta < sl < cw < clw |
| sky130_fd_pr__pfet_01v8 | 2/1 | 1.414 | 200 | 5.173 | 5.289 | 5.289 | 5.175 | sl < beta < cw < clw |
| sky130_fd_pr__pfet_01v8 | 5/2 | 3.162 | 200 | 5.686 | 5.829 | 5.824 | 5.689 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8 | 10/8 | 8.944 | 200 | 5.321 | 5.478 | 5.440 | 5.321 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.251 | 200 | 4.452 | 4.516 | 4.506 | 4.535 | sl < clw < cw < beta |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.15 | 0.387 | 200 | 4.942 | 5.018 | 5.008 | 5.026 | sl < clw < cw < beta |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.5 | 0.707 | 200 | 5.002 | 5.165 | 5.163 | 5.106 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8_lvt | 2/1 | 1.414 | 200 | 5.263 | 5.435 | 5.435 | 5.343 | sl < beta < cw < clw |
| sky130_fd_pr__nfet_01v8_lvt | 5/2 | 3.162 | 200 | 4.986 | 5.158 | 5.157 | 5.046 | sl < beta < clw < cw |
| sky130_fd_pr__nfet_01v8_lvt | 10/8 | 8.944 | 200 | 5.536 | 5.772 | 5.770 | 5.446 | beta < sl < clw < cw |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 0.383 | 200 | 10.660 | 9.988 | 9.806 | 5.444 | beta < clw < cw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 1/0.35 | 0.592 | 200 | 9.997 | 9.525 | 9.368 | 6.270 | beta < clw < cw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 1/1 | 1.000 | 200 | 9.840 | 9.254 | 9.254 | 4.341 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 2/2 | 2.000 | 200 | 10.794 | 10.087 | 10.231 | 4.266 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 5/4 | 4.472 | 200 | 9.401 | 8.565 | 8.919 | 3.103 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_lvt | 10/8 | 8.944 | 200 | 10.263 | 9.125 | 9.852 | 3.618 | beta < cw < clw < sl |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 0.251 | 200 | 4.971 | 5.086 | 5.076 | 5.006 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.387 | 200 | 5.084 | 5.235 | 5.187 | 5.177 | sl < beta < clw < cw |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.5 | 0.707 | 200 | 5.142 | 5.252 | 5.254 | 5.148 | sl < beta < cw < clw |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.5 | 1.225 | 200 | 5.158 | 5.229 | 5.228 | 5.151 | beta < sl < clw < cw |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 2.236 | 200 | 5.336 | 5.447 | 5.447 | 5.342 | sl < beta < cw < clw |
| sky130_fd_pr__pfet_01v8_hvt | 10/1 | 3.162 | 200 | 5.184 | 5.299 | 5.299 | 5.173 | beta < sl < cw < clw |

Vth_sl and Vth_beta both spread less than both constant-current forms, the ranking of the constant-slope paper (Figure 8), at 20 of 30 grid sizes of sky130.

### Offsets from Vth_sl

| device | W/L (um) | Vth_sl - Vth_gmmax at 0.05 V, mean (V) | sigma (mV) | Vth_sl - Vth_beta at 1.8 V, mean (V) | sigma (mV) |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 0.1735 | 0.041 | 0.3262 | 0.084 |
| sky130_fd_pr__nfet_01v8 | 1/0.15 | 0.1725 | 0.055 | 0.3282 | 0.047 |
| sky130_fd_pr__nfet_01v8 | 1/0.5 | 0.1708 | 0.086 | 0.3395 | 0.091 |
| sky130_fd_pr__nfet_01v8 | 2/1 | 0.1701 | 0.046 | 0.3416 | 0.037 |
| sky130_fd_pr__nfet_01v8 | 5/2 | 0.1737 | 0.001 | 0.3335 | 0.013 |
| sky130_fd_pr__nfet_01v8 | 10/8 | 0.1734 | 0.001 | 0.3398 | 0.004 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 0.1536 | 1.957 | 0.3471 | 0.248 |
| sky130_fd_pr__pfet_01v8 | 1/0.15 | 0.1511 | 1.608 | 0.3447 | 0.548 |
| sky130_fd_pr__pfet_01v8 | 1/0.5 | 0.1652 | 0.112 | 0.3474 | 0.003 |
| sky130_fd_pr__pfet_01v8 | 2/1 | 0.1655 | 0.057 | 0.3474 | 0.001 |
| sky130_fd_pr__pfet_01v8 | 5/2 | 0.1664 | 0.021 | 0.3474 | 0.001 |
| sky130_fd_pr__pfet_01v8 | 10/8 | 0.1661 | 0.005 | 0.3474 | 0.000 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 0.1737 | 0.026 | 0.3072 | 0.332 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.15 | 0.1736 | 0.028 | 0.3128 | 0.217 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.5 | 0.1700 | 0.171 | 0.3394 | 0.148 |
| sky130_fd_pr__nfet_01v8_lvt | 2/1 | 0.1710 | 0.066 | 0.3432 | 0.056 |
| sky130_fd_pr__nfet_01v8_lvt | 5/2 | 0.1716 | 0.023 | 0.3458 | 0.019 |
| sky130_fd_pr__nfet_01v8_lvt | 10/8 | 0.1688 | 0.019 | 0.3471 | 0.010 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | -0.0347 | 20.034 | 0.2644 | 13.627 |
| sky130_fd_pr__pfet_01v8_lvt | 1/0.35 | 0.0099 | 11.100 | 0.3003 | 6.308 |
| sky130_fd_pr__pfet_01v8_lvt | 1/1 | -0.0230 | 7.789 | 0.2406 | 5.501 |
| sky130_fd_pr__pfet_01v8_lvt | 2/2 | -0.0250 | 4.480 | 0.2340 | 3.264 |
| sky130_fd_pr__pfet_01v8_lvt | 5/4 | -0.0311 | 1.870 | 0.2247 | 1.408 |
| sky130_fd_pr__pfet_01v8_lvt | 10/8 | -0.0135 | 1.010 | 0.2399 | 0.743 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 0.1567 | 2.388 | 0.3473 | 0.161 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 0.1605 | 1.232 | 0.3465 | 0.240 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.5 | 0.1663 | 0.091 | 0.3474 | 0.008 |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.5 | 0.1614 | 0.089 | 0.3474 | 0.006 |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 0.1677 | 0.012 | 0.3472 | 0.003 |
| sky130_fd_pr__pfet_01v8_hvt | 10/1 | 0.1684 | 0.008 | 0.3471 | 0.003 |

The constant-slope paper reports 0.21 to 0.22 V and 0.33 to 0.34 V on its 65 nm devices (Section 3.1). They are printed as context for another process, not as limits.

### Correlation and slope of each definition against Vth_sl

The slope is the least-squares slope of the definition on Vth_sl at the same Vd over the mismatch samples, in mV per mV. A definition can follow Vth_sl at a correlation of 1.000 and still move by less than Vth_sl does.

| device | W/L (um) | vth_cw low | slope | vth_clw low | slope | vth_gmmax low | slope | vth_cw high | slope | vth_clw high | slope | vth_beta high | slope |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 1.000 | 1.026 | 1.000 | 1.030 | 1.000 | 0.999 | 1.000 | 1.013 | 1.000 | 1.015 | 1.000 | 0.999 |
| sky130_fd_pr__nfet_01v8 | 1/0.15 | 1.000 | 1.017 | 1.000 | 1.018 | 1.000 | 0.997 | 1.000 | 1.011 | 1.000 | 1.012 | 1.000 | 1.002 |
| sky130_fd_pr__nfet_01v8 | 1/0.5 | 1.000 | 1.013 | 1.000 | 1.013 | 1.000 | 0.988 | 1.000 | 1.023 | 1.000 | 1.023 | 1.000 | 1.013 |
| sky130_fd_pr__nfet_01v8 | 2/1 | 1.000 | 1.018 | 1.000 | 1.018 | 1.000 | 0.984 | 1.000 | 1.029 | 1.000 | 1.029 | 1.000 | 1.013 |
| sky130_fd_pr__nfet_01v8 | 5/2 | 1.000 | 1.015 | 1.000 | 1.015 | 1.000 | 1.000 | 1.000 | 1.022 | 1.000 | 1.021 | 1.000 | 1.011 |
| sky130_fd_pr__nfet_01v8 | 10/8 | 1.000 | 1.020 | 1.000 | 1.016 | 1.000 | 0.998 | 1.000 | 1.027 | 1.000 | 1.025 | 1.000 | 1.012 |
| sky130_fd_pr__pfet_01v8 | 0.42/0.15 | 1.000 | 0.975 | 1.000 | 0.960 | 1.000 | 0.916 | 1.000 | 0.995 | 1.000 | 0.998 | 1.000 | 0.989 |
| sky130_fd_pr__pfet_01v8 | 1/0.15 | 1.000 | 0.971 | 1.000 | 0.953 | 1.000 | 0.887 | 1.000 | 0.972 | 1.000 | 0.972 | 1.000 | 0.961 |
| sky130_fd_pr__pfet_01v8 | 1/0.5 | 1.000 | 1.009 | 1.000 | 1.009 | 1.000 | 0.987 | 1.000 | 1.018 | 1.000 | 1.018 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 2/1 | 1.000 | 1.013 | 1.000 | 1.013 | 1.000 | 0.984 | 1.000 | 1.022 | 1.000 | 1.022 | 1.000 | 1.000 |
| sky130_fd_pr__pfet_01v8 | 5/2 | 1.000 | 1.021 | 1.000 | 1.018 | 1.000 | 0.989 | 1.000 | 1.025 | 1.000 | 1.024 | 1.000 | 1.001 |
| sky130_fd_pr__pfet_01v8 | 10/8 | 1.000 | 1.053 | 1.000 | 1.019 | 1.000 | 0.992 | 1.000 | 1.030 | 1.000 | 1.022 | 1.000 | 1.000 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42/0.15 | 1.000 | 1.007 | 1.000 | 1.004 | 1.000 | 1.001 | 1.000 | 1.015 | 1.000 | 1.012 | 1.000 | 1.019 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.15 | 1.000 | 1.009 | 1.000 | 1.007 | 1.000 | 0.998 | 1.000 | 1.015 | 1.000 | 1.013 | 1.000 | 1.017 |
| sky130_fd_pr__nfet_01v8_lvt | 1/0.5 | 1.000 | 1.016 | 1.000 | 1.015 | 1.000 | 0.976 | 1.000 | 1.033 | 1.000 | 1.032 | 1.000 | 1.021 |
| sky130_fd_pr__nfet_01v8_lvt | 2/1 | 1.000 | 1.020 | 1.000 | 1.020 | 1.000 | 0.983 | 1.000 | 1.033 | 1.000 | 1.033 | 1.000 | 1.015 |
| sky130_fd_pr__nfet_01v8_lvt | 5/2 | 1.000 | 1.022 | 1.000 | 1.022 | 1.000 | 0.986 | 1.000 | 1.035 | 1.000 | 1.034 | 1.000 | 1.012 |
| sky130_fd_pr__nfet_01v8_lvt | 10/8 | 1.000 | 1.021 | 1.000 | 1.021 | 1.000 | 0.970 | 1.000 | 1.043 | 1.000 | 1.042 | 1.000 | 0.984 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42/0.35 | 1.000 | 0.905 | 1.000 | 0.863 | 0.997 | 0.285 | 1.000 | 0.937 | 1.000 | 0.920 | 0.999 | 0.510 |
| sky130_fd_pr__pfet_01v8_lvt | 1/0.35 | 1.000 | 0.918 | 1.000 | 0.882 | 0.999 | 0.353 | 1.000 | 0.953 | 1.000 | 0.937 | 1.000 | 0.627 |
| sky130_fd_pr__pfet_01v8_lvt | 1/1 | 1.000 | 0.885 | 1.000 | 0.885 | 0.999 | 0.229 | 1.000 | 0.940 | 1.000 | 0.940 | 1.000 | 0.441 |
| sky130_fd_pr__pfet_01v8_lvt | 2/2 | 1.000 | 0.842 | 1.000 | 0.888 | 0.999 | 0.196 | 1.000 | 0.934 | 1.000 | 0.948 | 1.000 | 0.395 |
| sky130_fd_pr__pfet_01v8_lvt | 5/4 | 1.000 | 0.754 | 1.000 | 0.884 | 1.000 | 0.144 | 1.000 | 0.911 | 1.000 | 0.949 | 1.000 | 0.330 |
| sky130_fd_pr__pfet_01v8_lvt | 10/8 | 1.000 | 0.639 | 1.000 | 0.889 | 1.000 | 0.160 | 1.000 | 0.889 | 1.000 | 0.960 | 1.000 | 0.353 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 1.000 | 0.981 | 1.000 | 0.957 | 1.000 | 0.886 | 1.000 | 1.023 | 1.000 | 1.021 | 1.000 | 1.007 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 1.000 | 0.990 | 1.000 | 0.972 | 1.000 | 0.911 | 1.000 | 1.030 | 1.000 | 1.020 | 1.000 | 1.018 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.5 | 1.000 | 1.013 | 1.000 | 1.013 | 1.000 | 0.988 | 1.000 | 1.021 | 1.000 | 1.022 | 1.000 | 1.001 |
| sky130_fd_pr__pfet_01v8_hvt | 3/0.5 | 1.000 | 1.003 | 1.000 | 1.002 | 1.000 | 0.979 | 1.000 | 1.014 | 1.000 | 1.014 | 1.000 | 0.999 |
| sky130_fd_pr__pfet_01v8_hvt | 5/1 | 1.000 | 1.019 | 1.000 | 1.019 | 1.000 | 0.995 | 1.000 | 1.021 | 1.000 | 1.021 | 1.000 | 1.001 |
| sky130_fd_pr__pfet_01v8_hvt | 10/1 | 1.000 | 1.019 | 1.000 | 1.019 | 1.000 | 0.995 | 1.000 | 1.022 | 1.000 | 1.022 | 1.000 | 0.998 |

### Cell sizes

| device | W/L (um) | fingers | samples | sigma Vth_sl (mV) | sigma x sqrt(LW) (mV um) | sigma ln(gm_max) (%) | correlation |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 1 | 2000 | 31.625 | 9.875 | 1.105 | -0.999 |
| sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | 1 | 2000 | 12.749 | 4.937 | 0.166 | 0.991 |

### Extraction failures

No extraction failed among the 90000 figures of the mismatch dies.
