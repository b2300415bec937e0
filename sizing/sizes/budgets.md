# Budgets, written by sizing/ota.py

## sky130A

I3/I1 = 0.5

| role | device | W (um) | L (um) | units | I (uA) | gm/ID at tt |
|---|---|---|---|---|---|---|
| m1 | nfet_01v8_lvt | 48 | 1 | 24 | 6 | 23 |
| m5 | pfet_01v8_lvt | 64 | 0.35 | 8 | 6 | 17 |
| m7 | nfet_01v8_lvt | 16 | 2 | 4 | 12 | 15 |
| m9 | pfet_01v8_lvt | 72 | 2 | 9 | 12 | 12 |
| mirror_n | nfet_01v8_lvt | 10 | 2 | 5 | 12 | 12 |
| m11 | nfet_01v8_lvt | 2 | 2 | 1 | 2 | 12 |
| m13 | pfet_01v8_lvt | 16 | 1 | 8 | 1.5 | 15 |
| m3 | pfet_01v8_lvt | 32 | 1 | 8 | 3 | 15 |
| mirror_p | pfet_01v8_lvt | 20 | 2 | 10 | 3 | 12 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| first-stage ratio at the floor of I11 | 0.6512  | max 0.7 | 0.0488 | sf_cold | met |
| ratio at 3 sigma of mirror mismatch | 0.7509  | max 1 | 0.249 | sf_cold | met |
| I5 over I1 | 0.6667  | min 0.15 | 0.517 | tt | met |
| VSG5 + headroom against VDD | -0.04038 V | max 0 | 0.0404 | sf_cold | met |
| M1 drain-source | 0.1404 V | min 0.12 | 0.0204 | sf_cold | met |
| pMOS feed of the VB1 replica | 0.1101 V | min 0.1 | 0.0101 | fs_cold | met |
| gain at ff_hot | 45.08 dB | min 55 | -9.92 | ff_hot | NOT MET |
| input offset sigma estimate | 1.775 mV | max 3 | 1.22 | tt | met |
| DC output offset at 3 sigma | 0.006168 V | max 0.2 | 0.194 | sf_cold | met |
| MIM area | 2.046e+04 um2 | max 7600 | -1.29e+04 | drawn | NOT MET |
| QFG high-pass corner at 27 C | 0.2242 Hz | max 1 | 0.776 | ff, r = 5.36e+11 ohm | met |

| figure | value | where |
|---|---|---|
| gain at tt | 44.69 dB | tt |
| first-stage ratio at tt | 0.5922  | tt |
| gain at ff_hot | 45.08 dB | ff_hot |
| first-stage ratio at ff_hot | 0.6268  | ff_hot |
| QFG attenuation C_G/C_T of M1 | 0.7554  | tt |
| C_T of M1's floating gate | 1324 fF | tt |
| QFG high-pass corner at 85 C | 15.42 Hz | ff, r = 7.8e+09 ohm |
| output-stage corner at 85 C, with 1 + gm7/gds | 2021 Hz | ss_hot devices, factor 45.7, ff, r = 7.8e+09 ohm |

| M1 gm/ID tried | W (um) | feed of the VB1 replica | where | enough |
|---|---|---|---|---|
| 20 | 16 | 0.066 V | fs_cold | no |
| 21 | 16 | 0.066 V | fs_cold | no |
| 22 | 32 | 0.094 V | fs_cold | no |
| 23 | 48 | 0.110 V | fs_cold | yes |

| I3/I1 tried | worst ratio | worst ratio at 3 sigma, -40 C | within bounds |
|---|---|---|---|
| 0.3 | 0.386 | 0.427 | yes |
| 0.35 | 0.443 | 0.495 | yes |
| 0.4 | 0.506 | 0.571 | yes |
| 0.45 | 0.568 | 0.647 | yes |
| 0.5 | 0.651 | 0.751 | yes |
| 0.55 | 0.745 | 0.872 | no |
| 0.6 | 0.848 | 1.009 | no |
| 0.65 | 0.964 | 1.173 | no |
| 0.7 | 1.103 | 1.377 | no |
| 0.75 | 1.227 | 1.584 | no |
| 0.8 | 1.441 | 1.939 | no |
| 0.85 | 1.726 | 2.439 | no |

### QFG bias elements

Reference chain: 0.75 uA into the first stage; stage A nMOS, diode of 16, 8 in series into B; stage B pMOS, diode of 8, 8 in series into C; stage C nMOS, diode of 8, 2 in series into D; stage D pMOS, diode of 2; units 10 um long.

| gate | QFG device | element | I_PR at tt (A) | C_T at tt (fF) | least C_T for shift and ff_hot corner (fF) | high-pass corner at tt (Hz) | candidates judged | not in the tables |
|---|---|---|---|---|---|---|---|---|
| FG1 | nfet_01v8_lvt 48/1 | pMOS, L = 10 um, N = 4, k = 8, output of 4 | 3.56e-12 | 1324 | 0 | 0.645 | 96 | 0 |
| FG3 | pfet_01v8_lvt 32/1 | nMOS, L = 20 um, N = 2, k = 1, output of 2 | 1.82e-12 | 289 | 119 | 19.1 | 96 | 0 |
| FG7 | nfet_01v8_lvt 16/2 | pMOS, L = 10 um, N = 8, k = 8, output of 4 | 3.56e-12 | 464 | 0 | 0.924 | 96 | 0 |
| FG9 | pfet_01v8_lvt 64/1 | pMOS, L = 20 um, N = 8, k = 8, output of 4 | 3.55e-12 | 798 | 0 | 0.486 | 96 | 0 |

| chain, current a diode unit (A) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| stage A | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 |
| stage B | 7.03e-10 | 7.11e-10 | 6.87e-10 | 7.01e-10 | 7.23e-10 | 7.2e-10 | 7.14e-10 |
| stage C | 1.29e-11 | 1.27e-11 | 1.19e-11 | 1.35e-11 | 1.41e-11 | 1.37e-11 | 1.33e-11 |
| stage D | 3.48e-12 | 3.21e-12 | 3.48e-12 | 4.04e-12 | 3.63e-12 | 3.52e-12 | 3.33e-12 |

#### FG1: pMOS, L = 10 um, N = 4, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.562 | 3.56e-12 | 5.36e-12 | 1324 | 0.247 | 0.000 | 0.645 | 0.517 |
| ss_cold | 0.641 | 3.24e-12 | 4.12e-12 | 1332 | 0.323 | 0.000 | 0.493 | 0.326 |
| ss_hot | 0.546 | 4.23e-12 | 1.24e-11 | 1320 | 0.107 | 0.000 | 1.49 | 0.523 |
| ff_hot | 0.493 | 4.83e-12 | 5.56e-10 | 1320 | 0.00237 | 0.000 | 67 | 0.493 |
| ff_cold | 0.590 | 3.65e-12 | 5.41e-12 | 1332 | 0.246 | 0.000 | 0.647 | 0.464 |
| sf_cold | 0.581 | 3.5e-12 | 4.76e-12 | 1332 | 0.28 | 0.000 | 0.569 | 0.201 |
| fs_cold | 0.650 | 3.35e-12 | 5.23e-12 | 1332 | 0.255 | 0.000 | 0.625 | 0.592 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.323 s | max 1 | 0.677 | ss_cold | met |
| gate shift by its own currents | 0 mV | max 10 | 10 | ss_hot | met |
| high-pass corner at ff_hot | 67.05 Hz | max 100 | 33 | ff_hot | met |
| replica headroom | 0.2008 V | min 0.08 | 0.121 | sf_cold | met |

#### FG3: nMOS, L = 20 um, N = 2, k = 1, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.390 | 1.82e-12 | 3.46e-11 | 289 | 0.00834 | 0.049 | 19.1 | 0.172 |
| ss_cold | 0.121 | 1.57e-12 | 3.58e-11 | 281 | 0.00783 | 0.000 | 20.3 | 0.334 |
| ss_hot | 0.365 | 2.01e-12 | 2.74e-11 | 292 | 0.0107 | 27.230 | 14.9 | 0.219 |
| ff_hot | 0.637 | 3.65e-11 | 5.79e-10 | 295 | 0.00051 | 1.287 | 312 | -0.081 |
| ff_cold | 0.391 | 1.87e-12 | 4.13e-11 | 284 | 0.00687 | 0.000 | 23.2 | 0.145 |
| sf_cold | 0.064 | 1.77e-12 | 4.16e-11 | 278 | 0.00669 | 0.000 | 23.8 | 0.461 |
| fs_cold | 0.373 | 1.71e-12 | 3.7e-11 | 288 | 0.00778 | 0.000 | 20.5 | 0.028 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.007835 s | max 1 | 0.992 | ss_cold | met |
| gate shift by its own currents | 27.23 mV | max 10 | -17.2 | ss_hot | NOT MET |
| high-pass corner at ff_hot | 312.2 Hz | max 100 | -212 | ff_hot | NOT MET |
| replica headroom | -0.08113 V | min 0.08 | -0.161 | ff_hot | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: replica headroom (81 of 81), gate shift by its own currents (46 of 81), high-pass corner at ff_hot (33 of 81).

#### FG7: pMOS, L = 10 um, N = 8, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.561 | 3.56e-12 | 2.7e-12 | 464 | 0.172 | 0.000 | 0.924 | 0.516 |
| ss_cold | 0.627 | 3.24e-12 | 2.06e-12 | 470 | 0.228 | 0.000 | 0.698 | 0.312 |
| ss_hot | 0.556 | 4.23e-12 | 1.03e-11 | 462 | 0.0447 | 0.000 | 3.56 | 0.533 |
| ff_hot | 0.503 | 4.83e-12 | 2.84e-10 | 461 | 0.00162 | 0.000 | 98 | 0.502 |
| ff_cold | 0.576 | 3.65e-12 | 2.71e-12 | 470 | 0.173 | 0.000 | 0.918 | 0.451 |
| sf_cold | 0.569 | 3.5e-12 | 2.38e-12 | 470 | 0.198 | 0.000 | 0.805 | 0.189 |
| fs_cold | 0.634 | 3.35e-12 | 2.61e-12 | 470 | 0.18 | 0.000 | 0.885 | 0.576 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.2279 s | max 1 | 0.772 | ss_cold | met |
| gate shift by its own currents | 0 mV | max 10 | 10 | ss_hot | met |
| high-pass corner at ff_hot | 98 Hz | max 100 | 2 | ff_hot | met |
| replica headroom | 0.1894 V | min 0.08 | 0.109 | sf_cold | met |

#### FG9: pMOS, L = 20 um, N = 8, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) | DC loop crossover, common / differential (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.350 | 3.55e-12 | 2.44e-12 | 798 | 0.328 | 0.000 | 0.486 | 0.278 | 50.3 / 50.3 |
| ss_cold | 0.087 | 3.15e-12 | 2.31e-12 | 782 | 0.338 | 0.000 | 0.47 | -0.259 | 59.9 / 59.9 |
| ss_hot | 0.321 | 4.21e-12 | 8.43e-12 | 806 | 0.0956 | 0.000 | 1.67 | 0.278 | 180 / 180 |
| ff_hot | 0.592 | 4.83e-12 | 1.38e-10 | 813 | 0.00587 | 0.000 | 27.1 | 0.592 | 1.73e+03 / 1.73e+03 |
| ff_cold | 0.355 | 3.61e-12 | 2.8e-12 | 792 | 0.283 | 0.000 | 0.563 | 0.204 | 57.1 / 57.1 |
| sf_cold | 0.031 | 3.46e-12 | 2.6e-12 | 775 | 0.298 | 0.000 | 0.533 | -0.376 | 70 / 70 |
| fs_cold | 0.336 | 3.33e-12 | 2.61e-12 | 801 | 0.307 | 0.000 | 0.519 | 0.252 | 48.7 / 48.7 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.3385 s | max 1 | 0.662 | ss_cold | met |
| gate shift by its own currents | 0 mV | max 10 | 10 | ss_hot | met |
| high-pass corner at ff_hot | 27.1 Hz | max 100 | 72.9 | ff_hot | met |
| replica headroom | -0.3763 V | min 0.08 | -0.456 | sf_cold | NOT MET |
| DC loop crossover, common mode | 1732 Hz | max 30 | -1.7e+03 | ff_hot | NOT MET |
| DC loop crossover, differential mode | 1732 Hz | max 30 | -1.7e+03 | ff_hot | NOT MET |

| DC loop gain at DC (dB) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| common mode | 40.3 | 42.1 | 40.7 | 36.1 | 40.1 | 42.4 | 39.5 |
| differential mode | 40.3 | 42.1 | 40.7 | 36.1 | 40.1 | 42.4 | 39.5 |

## ihp-sg13g2

I3/I1 = 0.55

| role | device | W (um) | L (um) | units | I (uA) | gm/ID at tt |
|---|---|---|---|---|---|---|
| m1 | sg13_lv_nmos | 8 | 1 | 4 | 6 | 20 |
| m5 | sg13_lv_pmos | 20 | 0.5 | 4 | 6 | 20 |
| m7 | sg13_lv_nmos | 24 | 4 | 6 | 12 | 15 |
| m9 | sg13_lv_pmos | 45 | 2 | 9 | 12 | 15 |
| mirror_n | sg13_lv_nmos | 8 | 2 | 4 | 12 | 12 |
| m11 | sg13_lv_nmos | 2 | 2 | 1 | 2 | 12 |
| m13 | sg13_lv_pmos | 8 | 1 | 4 | 1.5 | 20 |
| m3 | sg13_lv_pmos | 16 | 1 | 4 | 3.3 | 17 |
| mirror_p | sg13_lv_pmos | 8 | 2 | 4 | 3.3 | 12 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| first-stage ratio at the floor of I11 | 0.6248  | max 0.7 | 0.0752 | ff_hot | met |
| ratio at 3 sigma of mirror mismatch | 0.6522  | max 1 | 0.348 | fs_cold | met |
| I5 over I1 | 0.6167  | min 0.15 | 0.467 | tt | met |
| VSG5 + headroom against VDD | -0.1016 V | max 0 | 0.102 | ss_cold | met |
| M1 drain-source | 0.2016 V | min 0.12 | 0.0816 | ss_cold | met |
| pMOS feed of the VB1 replica | 0.2703 V | min 0.1 | 0.17 | ss_cold | met |
| gain at ff_hot | 41.46 dB | min 55 | -13.5 | ff_hot | NOT MET |
| input offset sigma estimate | 1.406 mV | max 3 | 1.59 | tt | met |
| DC output offset at 3 sigma | 0.004713 V | max 0.2 | 0.195 | ff_hot | met |
| MIM area | 2.822e+04 um2 | max 7600 | -2.06e+04 | drawn | NOT MET |
| QFG high-pass corner at 27 C | 0.07501 Hz | max 1 | 0.925 | ff, r = 1.85e+12 ohm | met |

| figure | value | where |
|---|---|---|
| gain at tt | 41.46 dB | tt |
| first-stage ratio at tt | 0.6101  | tt |
| gain at ff_hot | 41.46 dB | ff_hot |
| first-stage ratio at ff_hot | 0.6248  | ff_hot |
| QFG attenuation C_G/C_T of M1 | 0.8717  | tt |
| C_T of M1's floating gate | 1147 fF | tt |
| QFG high-pass corner at 85 C | 1.648 Hz | ff, r = 8.42e+10 ohm |
| output-stage corner at 85 C, with 1 + gm7/gds | 69.64 Hz | ss_hot devices, factor 33.1, ff, r = 8.42e+10 ohm |

| M1 gm/ID tried | W (um) | feed of the VB1 replica | where | enough |
|---|---|---|---|---|
| 20 | 8 | 0.270 V | ss_cold | yes |

| I3/I1 tried | worst ratio | worst ratio at 3 sigma, -40 C | within bounds |
|---|---|---|---|
| 0.3 | 0.340 | 0.359 | yes |
| 0.35 | 0.387 | 0.407 | yes |
| 0.4 | 0.438 | 0.459 | yes |
| 0.45 | 0.494 | 0.517 | yes |
| 0.5 | 0.556 | 0.580 | yes |
| 0.55 | 0.625 | 0.652 | yes |
| 0.6 | 0.703 | 0.735 | no |
| 0.65 | 0.793 | 0.835 | no |
| 0.7 | 0.898 | 0.958 | no |
| 0.75 | 1.033 | 1.112 | no |
| 0.8 | 1.200 | 1.310 | no |
| 0.85 | 1.415 | 1.577 | no |

### QFG bias elements

Reference chain: 0.75 uA into the first stage; stage A nMOS, diode of 16, 8 in series into B; stage B pMOS, diode of 8, 8 in series into C; stage C nMOS, diode of 8, 2 in series into D; stage D pMOS, diode of 2; units 10 um long.

| gate | QFG device | element | I_PR at tt (A) | C_T at tt (fF) | least C_T for shift and ff_hot corner (fF) | high-pass corner at tt (Hz) | candidates judged | not in the tables |
|---|---|---|---|---|---|---|---|---|
| FG1 | sg13_lv_nmos 8/1 | pMOS, L = 20 um, N = 4, k = 1, output of 2 | 1.92e-11 | 1150 | 1107 | 26.1 | 96 | 0 |
| FG3 | sg13_lv_pmos 16/1 | pMOS, L = 20 um, N = 4, k = 1, output of 2 | 1.93e-11 | 301 | 3307 | 100 | 96 | 0 |
| FG7 | sg13_lv_nmos 24/4 | pMOS, L = 10 um, N = 2, k = 1, output of 2 | 1.88e-11 | 916 | 15776 | 64.6 | 96 | 0 |
| FG9 | sg13_lv_pmos 45/2 | pMOS, L = 20 um, N = 8, k = 1, output of 4 | 9.45e-12 | 1235 | 22713 | 5.99 | 96 | 0 |

| chain, current a diode unit (A) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| stage A | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 |
| stage B | 7.19e-10 | 6.97e-10 | 7.2e-10 | 7.39e-10 | 7.17e-10 | 7.02e-10 | 7.12e-10 |
| stage C | 1.13e-11 | 1.09e-11 | 1.15e-11 | 1.17e-11 | 1.12e-11 | 1.1e-11 | 1.12e-11 |
| stage D | 9.85e-12 | 2.82e-12 | 2.03e-11 | 2.72e-10 | 4.11e-12 | 2.86e-12 | 3.27e-12 |

#### FG1: pMOS, L = 20 um, N = 4, k = 1, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.398 | 1.92e-11 | 1.88e-10 | 1150 | 0.0061 | 10.575 | 26.1 | 0.207 |
| ss_cold | 0.490 | 5.51e-12 | 7.01e-11 | 1151 | 0.0164 | 13.781 | 9.7 | 0.203 |
| ss_hot | 0.412 | 3.93e-11 | 3.27e-10 | 1148 | 0.00351 | 2.844 | 45.3 | 0.209 |
| ff_hot | 0.311 | 5.11e-10 | 3.8e-09 | 1150 | 0.000303 | 1.830 | 526 | 0.129 |
| ff_cold | 0.390 | 8.06e-12 | 9.9e-11 | 1153 | 0.0116 | 42.370 | 13.7 | 0.213 |
| sf_cold | 0.464 | 5.68e-12 | 7.02e-11 | 1151 | 0.0164 | 22.827 | 9.71 | 0.264 |
| fs_cold | 0.414 | 6.32e-12 | 8.02e-11 | 1152 | 0.0144 | 37.368 | 11.1 | 0.152 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.01641 s | max 1 | 0.984 | ss_cold | met |
| gate shift by its own currents | 42.37 mV | max 10 | -32.4 | ff_cold | NOT MET |
| high-pass corner at ff_hot | 525.9 Hz | max 100 | -426 | ff_hot | NOT MET |
| replica headroom | 0.129 V | min 0.08 | 0.049 | ff_hot | met |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (90 of 90), high-pass corner at ff_hot (72 of 90), C_T/G at -40 C (8 of 90).

#### FG3: pMOS, L = 20 um, N = 4, k = 1, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.413 | 1.93e-11 | 1.89e-10 | 301 | 0.00159 | 39.342 | 100 | 0.223 |
| ss_cold | 0.291 | 5.37e-12 | 6.84e-11 | 304 | 0.00444 | 43.232 | 35.8 | 0.005 |
| ss_hot | 0.363 | 3.86e-11 | 3.21e-10 | 296 | 0.00092 | 9.661 | 173 | 0.161 |
| ff_hot | 0.546 | 5.44e-10 | 4.02e-09 | 299 | 7.43e-05 | 5.166 | 2.14e+03 | 0.361 |
| ff_cold | 0.471 | 8.21e-12 | 1.01e-10 | 308 | 0.00306 | 135.613 | 52.1 | 0.294 |
| sf_cold | 0.366 | 5.55e-12 | 6.86e-11 | 307 | 0.00448 | 121.409 | 35.5 | 0.167 |
| fs_cold | 0.316 | 6.25e-12 | 7.93e-11 | 305 | 0.00385 | 54.329 | 41.3 | 0.054 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.004482 s | max 1 | 0.996 | sf_cold | met |
| gate shift by its own currents | 135.6 mV | max 10 | -126 | ff_cold | NOT MET |
| high-pass corner at ff_hot | 2141 Hz | max 100 | -2.04e+03 | ff_hot | NOT MET |
| replica headroom | 0.004599 V | min 0.08 | -0.0754 | ss_cold | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (90 of 90), high-pass corner at ff_hot (88 of 90), replica headroom (39 of 90).

#### FG7: pMOS, L = 10 um, N = 2, k = 1, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.311 | 1.88e-11 | 3.72e-10 | 916 | 0.00246 | 73.657 | 64.6 | 0.142 |
| ss_cold | 0.384 | 5.39e-12 | 1.38e-10 | 916 | 0.00666 | 66.505 | 23.9 | 0.113 |
| ss_hot | 0.327 | 3.85e-11 | 6.34e-10 | 899 | 0.00142 | 19.750 | 112 | 0.150 |
| ff_hot | 0.241 | 5.05e-10 | 7.91e-09 | 927 | 0.000117 | 12.534 | 1.36e+03 | 0.087 |
| ff_cold | 0.297 | 7.93e-12 | 1.98e-10 | 948 | 0.00478 | 241.406 | 33.3 | 0.137 |
| sf_cold | 0.361 | 5.57e-12 | 1.4e-10 | 924 | 0.00661 | 107.033 | 24.1 | 0.177 |
| fs_cold | 0.319 | 6.25e-12 | 1.59e-10 | 938 | 0.00589 | 220.880 | 27 | 0.073 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.006657 s | max 1 | 0.993 | ss_cold | met |
| gate shift by its own currents | 241.4 mV | max 10 | -231 | ff_cold | NOT MET |
| high-pass corner at ff_hot | 1357 Hz | max 100 | -1.26e+03 | ff_hot | NOT MET |
| replica headroom | 0.07321 V | min 0.08 | -0.00679 | fs_cold | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (95 of 95), high-pass corner at ff_hot (79 of 95), replica headroom (11 of 95), C_T/G at -40 C (2 of 95).

#### FG9: pMOS, L = 20 um, N = 8, k = 1, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) | DC loop crossover, common / differential (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.367 | 9.45e-12 | 4.64e-11 | 1235 | 0.0266 | 1206.379 | 5.99 | 0.199 | 682 / 682 |
| ss_cold | 0.254 | 2.68e-12 | 1.69e-11 | 1246 | 0.0739 | 1288.782 | 2.15 | -0.015 | 269 / 269 |
| ss_hot | 0.308 | 1.89e-11 | 9.04e-11 | 1206 | 0.0133 | 291.630 | 11.9 | 0.132 | 1.24e+03 / 1.24e+03 |
| ff_hot | 0.492 | 2.67e-10 | 1.07e-09 | 1231 | 0.00115 | 132.854 | 139 | 0.337 | 1.26e+04 / 1.26e+04 |
| ff_cold | 0.436 | 4.01e-12 | 2.32e-11 | 1278 | 0.0551 | 3299.242 | 2.89 | 0.279 | 364 / 364 |
| sf_cold | 0.328 | 2.74e-12 | 1.61e-11 | 1268 | 0.0787 | 3781.621 | 2.02 | 0.148 | 250 / 250 |
| fs_cold | 0.277 | 3.11e-12 | 1.95e-11 | 1252 | 0.0643 | 1610.744 | 2.48 | 0.033 | 328 / 328 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.07873 s | max 1 | 0.921 | sf_cold | met |
| gate shift by its own currents | 3782 mV | max 10 | -3.77e+03 | sf_cold | NOT MET |
| high-pass corner at ff_hot | 138.9 Hz | max 100 | -38.9 | ff_hot | NOT MET |
| replica headroom | -0.01511 V | min 0.08 | -0.0951 | ss_cold | NOT MET |
| DC loop crossover, common mode | 1.261e+04 Hz | max 30 | -1.26e+04 | ff_hot | NOT MET |
| DC loop crossover, differential mode | 1.261e+04 Hz | max 30 | -1.26e+04 | ff_hot | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (41 of 41), DC loop crossover, common mode (41 of 41), DC loop crossover, differential mode (41 of 41), replica headroom (20 of 41), high-pass corner at ff_hot (11 of 41), C_T/G at -40 C (7 of 41).

| DC loop gain at DC (dB) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| common mode | 41.1 | 41.9 | 40.3 | 39.2 | 42.0 | 41.8 | 42.4 |
| differential mode | 41.1 | 41.9 | 40.3 | 39.2 | 42.0 | 41.8 | 42.4 |
