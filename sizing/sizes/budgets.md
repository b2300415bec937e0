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
| gain at ff_hot | 42.48 dB | min 55 | -12.5 | ff_hot | NOT MET |
| input offset sigma estimate | 1.775 mV | max 3 | 1.22 | tt | met |
| DC output offset at 3 sigma | 0.006168 V | max 0.2 | 0.194 | sf_cold | met |
| MIM area | 2.046e+04 um2 | max 7600 | -1.29e+04 | drawn | NOT MET |
| QFG high-pass corner at 27 C | 0.2242 Hz | max 1 | 0.776 | ff, r = 5.36e+11 ohm | met |

| figure | value | where |
|---|---|---|
| gain at tt | 42.11 dB | tt |
| first-stage ratio at tt | 0.5922  | tt |
| gain at ff_hot | 42.48 dB | ff_hot |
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
| FG3 | pfet_01v8_lvt 32/1 | pMOS, L = 20 um, N = 8, k = 8, output of 4 | 3.56e-12 | 289 | 0 | 1.35 | 48 | 0 |
| FG7 | nfet_01v8_lvt 16/2 | pMOS, L = 10 um, N = 8, k = 8, output of 4 | 3.56e-12 | 464 | 0 | 0.924 | 96 | 0 |
| FG9 | pfet_01v8_lvt 64/1 | pMOS, L = 20 um, N = 8, k = 8, output of 4 | 3.55e-12 | 798 | 0 | 0.486 | 48 | 0 |

The least conductance of these elements is 2.06e-12 S (FG7 at ss_cold). Every bench of the OTA keeps gmin at or below 2.06e-14 S, a hundred times less.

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
| gate shift by its own currents | 0 mV | max 7 | 7 | ss_hot | met |
| high-pass corner at ff_hot | 67.05 Hz | max 100 | 33 | ff_hot | met |
| replica headroom | 0.2008 V | min 0.08 | 0.121 | sf_cold | met |

#### FG3: pMOS, L = 20 um, N = 8, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.390 | 3.56e-12 | 2.44e-12 | 289 | 0.118 | 0.000 | 1.35 | 0.318 |
| ss_cold | 0.121 | 3.15e-12 | 2.31e-12 | 281 | 0.122 | 0.000 | 1.31 | -0.226 |
| ss_hot | 0.365 | 4.23e-12 | 8.44e-12 | 292 | 0.0346 | 0.000 | 4.6 | 0.322 |
| ff_hot | 0.637 | 4.83e-12 | 1.38e-10 | 295 | 0.00213 | 0.000 | 74.6 | 0.636 |
| ff_cold | 0.391 | 3.63e-12 | 2.82e-12 | 284 | 0.101 | 0.000 | 1.58 | 0.240 |
| sf_cold | 0.064 | 3.46e-12 | 2.6e-12 | 278 | 0.107 | 0.000 | 1.49 | -0.343 |
| fs_cold | 0.373 | 3.35e-12 | 2.62e-12 | 288 | 0.11 | 0.000 | 1.45 | 0.288 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.1216 s | max 1 | 0.878 | ss_cold | met |
| gate shift by its own currents | 0 mV | max 7 | 7 | ss_hot | met |
| high-pass corner at ff_hot | 74.58 Hz | max 100 | 25.4 | ff_hot | met |
| replica headroom | -0.3432 V | min 0.08 | -0.423 | sf_cold | NOT MET |

The corner at tt stays above 1 Hz: no candidate has a lower corner at tt.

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
| gate shift by its own currents | 0 mV | max 7 | 7 | ss_hot | met |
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
| gate shift by its own currents | 0 mV | max 7 | 7 | ss_hot | met |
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
| gain at ff_hot | 37.11 dB | min 55 | -17.9 | ff_hot | NOT MET |
| input offset sigma estimate | 1.406 mV | max 3 | 1.59 | tt | met |
| DC output offset at 3 sigma | 0.004713 V | max 0.2 | 0.195 | ff_hot | met |
| MIM area | 2.822e+04 um2 | max 7600 | -2.06e+04 | drawn | NOT MET |
| QFG high-pass corner at 27 C | 0.07501 Hz | max 1 | 0.925 | ff, r = 1.85e+12 ohm | met |

| figure | value | where |
|---|---|---|
| gain at tt | 37.18 dB | tt |
| first-stage ratio at tt | 0.6101  | tt |
| gain at ff_hot | 37.11 dB | ff_hot |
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

Reference chain: 0.75 uA into the first stage; stage A nMOS, diode of 16, 8 in series into B; stage B pMOS, diode of 2, 2 in series into C; stage C nMOS, diode of 2; units 10 um long.

| gate | QFG device | element | I_PR at tt (A) | C_T at tt (fF) | least C_T for shift and ff_hot corner (fF) | high-pass corner at tt (Hz) | candidates judged | not in the tables |
|---|---|---|---|---|---|---|---|---|
| FG1 | sg13_lv_nmos 8/1 | pMOS, L = 10 um, N = 8, k = 1, output of 4 | 1.8e-10 | 1150 | 1481 | 120 | 96 | 0 |
| FG3 | sg13_lv_pmos 16/1 | nMOS, L = 10 um, N = 2, k = 8, output of 4 | 7.23e-10 | 301 | 4319 | 878 | 96 | 0 |
| FG7 | sg13_lv_nmos 24/4 | nMOS, L = 10 um, N = 2, k = 2, output of 2 | 1.45e-09 | 916 | 22494 | 2.15e+03 | 96 | 0 |
| FG9 | sg13_lv_pmos 45/2 | nMOS, L = 20 um, N = 2, k = 1, output of 2 | 1.44e-09 | 1235 | 32399 | 2.9e+03 | 96 | 0 |

The least conductance of these elements is 7.71e-10 S (FG1 at ss_hot). Every bench of the OTA keeps gmin at or below 7.71e-12 S, a hundred times less.

| chain, current a diode unit (A) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| stage A | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 |
| stage B | 2.88e-09 | 2.79e-09 | 2.88e-09 | 2.96e-09 | 2.87e-09 | 2.81e-09 | 2.85e-09 |
| stage C | 7.23e-10 | 6.97e-10 | 7.24e-10 | 7.46e-10 | 7.19e-10 | 7.04e-10 | 7.13e-10 |

#### FG1: pMOS, L = 10 um, N = 8, k = 1, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.398 | 1.8e-10 | 8.7e-10 | 1150 | 0.00132 | 2.563 | 120 | 0.158 |
| ss_cold | 0.490 | 1.63e-10 | 1.01e-09 | 1151 | 0.00114 | 1.070 | 140 | 0.138 |
| ss_hot | 0.412 | 1.87e-10 | 7.71e-10 | 1148 | 0.00149 | 1.320 | 107 | 0.176 |
| ff_hot | 0.311 | 4.28e-10 | 1.71e-09 | 1150 | 0.000672 | 3.803 | 237 | 0.163 |
| ff_cold | 0.390 | 1.78e-10 | 1.1e-09 | 1153 | 0.00105 | 4.218 | 152 | 0.154 |
| sf_cold | 0.464 | 1.68e-10 | 1.04e-09 | 1151 | 0.0011 | 1.824 | 144 | 0.199 |
| fs_cold | 0.414 | 1.73e-10 | 1.07e-09 | 1152 | 0.00108 | 2.952 | 148 | 0.089 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.001137 s | max 1 | 0.999 | ss_cold | met |
| gate shift by its own currents | 4.218 mV | max 7 | 2.78 | ff_cold | met |
| high-pass corner at ff_hot | 237 Hz | max 100 | -137 | ff_hot | NOT MET |
| replica headroom | 0.08898 V | min 0.08 | 0.00898 | fs_cold | met |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (20 of 28), high-pass corner at ff_hot (20 of 28), replica headroom (10 of 28).

#### FG3: nMOS, L = 10 um, N = 2, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.413 | 7.23e-10 | 1.66e-09 | 301 | 0.000181 | 4.429 | 878 | 0.293 |
| ss_cold | 0.291 | 6.97e-10 | 1.87e-09 | 304 | 0.000163 | 1.572 | 979 | 0.263 |
| ss_hot | 0.363 | 7.27e-10 | 1.57e-09 | 296 | 0.000189 | 1.952 | 843 | 0.327 |
| ff_hot | 0.546 | 7.43e-10 | 3.42e-09 | 299 | 8.75e-05 | 5.561 | 1.82e+03 | 0.276 |
| ff_cold | 0.471 | 7.18e-10 | 2.01e-09 | 308 | 0.000153 | 6.714 | 1.04e+03 | 0.243 |
| sf_cold | 0.366 | 7.02e-10 | 1.9e-09 | 307 | 0.000162 | 4.341 | 981 | 0.204 |
| fs_cold | 0.316 | 7.14e-10 | 2e-09 | 305 | 0.000153 | 2.144 | 1.04e+03 | 0.310 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.0001625 s | max 1 | 1 | ss_cold | met |
| gate shift by its own currents | 6.714 mV | max 7 | 0.286 | ff_cold | met |
| high-pass corner at ff_hot | 1818 Hz | max 100 | -1.72e+03 | ff_hot | NOT MET |
| replica headroom | 0.2042 V | min 0.08 | 0.124 | sf_cold | met |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (48 of 48), high-pass corner at ff_hot (48 of 48), replica headroom (31 of 48).

#### FG7: nMOS, L = 10 um, N = 2, k = 2, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.311 | 1.45e-09 | 1.24e-08 | 916 | 7.41e-05 | 2.218 | 2.15e+03 | 0.345 |
| ss_cold | 0.384 | 1.38e-09 | 1.38e-08 | 916 | 6.62e-05 | 0.664 | 2.41e+03 | 0.110 |
| ss_hot | 0.327 | 1.45e-09 | 1.06e-08 | 899 | 8.49e-05 | 1.183 | 1.88e+03 | 0.297 |
| ff_hot | 0.241 | 1.49e-09 | 1.67e-08 | 927 | 5.56e-05 | 5.936 | 2.86e+03 | 0.560 |
| ff_cold | 0.297 | 1.44e-09 | 1.54e-08 | 948 | 6.16e-05 | 3.115 | 2.59e+03 | 0.387 |
| sf_cold | 0.361 | 1.4e-09 | 1.42e-08 | 924 | 6.49e-05 | 1.052 | 2.45e+03 | 0.160 |
| fs_cold | 0.319 | 1.42e-09 | 1.5e-08 | 938 | 6.26e-05 | 2.354 | 2.54e+03 | 0.257 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 6.616e-05 s | max 1 | 1 | ss_cold | met |
| gate shift by its own currents | 5.936 mV | max 7 | 1.06 | ff_hot | met |
| high-pass corner at ff_hot | 2860 Hz | max 100 | -2.76e+03 | ff_hot | NOT MET |
| replica headroom | 0.1101 V | min 0.08 | 0.0301 | ss_cold | met |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (92 of 92), high-pass corner at ff_hot (84 of 92), replica headroom (48 of 92).

#### FG9: nMOS, L = 20 um, N = 2, k = 1, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) | DC loop crossover, common / differential (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.367 | 1.44e-09 | 2.25e-08 | 1235 | 5.49e-05 | 2.508 | 2.9e+03 | 0.249 | 3.3e+05 / 3.3e+05 |
| ss_cold | 0.254 | 1.39e-09 | 2.62e-08 | 1246 | 4.76e-05 | 0.839 | 3.34e+03 | 0.234 | 4.18e+05 / 4.18e+05 |
| ss_hot | 0.308 | 1.44e-09 | 1.93e-08 | 1206 | 6.26e-05 | 1.375 | 2.54e+03 | 0.281 | 2.64e+05 / 2.64e+05 |
| ff_hot | 0.492 | 1.47e-09 | 2.09e-08 | 1231 | 5.89e-05 | 6.817 | 2.7e+03 | 0.246 | 2.45e+05 / 2.45e+05 |
| ff_cold | 0.436 | 1.43e-09 | 2.78e-08 | 1278 | 4.6e-05 | 2.783 | 3.46e+03 | 0.206 | 4.37e+05 / 4.37e+05 |
| sf_cold | 0.328 | 1.4e-09 | 2.65e-08 | 1268 | 4.79e-05 | 2.308 | 3.32e+03 | 0.175 | 4.11e+05 / 4.11e+05 |
| fs_cold | 0.277 | 1.42e-09 | 2.76e-08 | 1252 | 4.54e-05 | 1.159 | 3.51e+03 | 0.278 | 4.65e+05 / 4.65e+05 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 4.789e-05 s | max 1 | 1 | sf_cold | met |
| gate shift by its own currents | 6.817 mV | max 7 | 0.183 | ff_hot | met |
| high-pass corner at ff_hot | 2702 Hz | max 100 | -2.6e+03 | ff_hot | NOT MET |
| replica headroom | 0.1748 V | min 0.08 | 0.0948 | sf_cold | met |
| DC loop crossover, common mode | 4.652e+05 Hz | max 30 | -4.65e+05 | fs_cold | NOT MET |
| DC loop crossover, differential mode | 4.652e+05 Hz | max 30 | -4.65e+05 | fs_cold | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (94 of 94), DC loop crossover, common mode (94 of 94), DC loop crossover, differential mode (94 of 94), high-pass corner at ff_hot (85 of 94), replica headroom (48 of 94).

| DC loop gain at DC (dB) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| common mode | 41.1 | 41.9 | 40.3 | 39.2 | 42.0 | 41.8 | 42.4 |
| differential mode | 41.1 | 41.9 | 40.3 | 39.2 | 42.0 | 41.8 | 42.4 |
