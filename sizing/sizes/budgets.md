# Budgets, written by sizing/ota.py

## sky130A

I3/I1 = 0.45

| role | device | W (um) | L (um) | units | I (uA) | gm/ID at tt |
|---|---|---|---|---|---|---|
| m1 | nfet_01v8_lvt | 48 | 1 | 24 | 6 | 23 |
| m5 | pfet_01v8_lvt | 80 | 0.5 | 20 | 3.3 | 18 |
| m7 | nfet_01v8_lvt | 60 | 2 | 15 | 12 | 20 |
| m9 | pfet_01v8_lvt | 480 | 1 | 120 | 12 | 18 |
| mirror_n | nfet_01v8_lvt | 10 | 2 | 5 | 12 | 12 |
| m13 | pfet_01v8_lvt | 16 | 1 | 8 | 1.5 | 15 |
| mc7 | nfet_01v8_lvt | 32 | 1 | 8 | 12 | 20 |
| dc7 | nfet_01v8_lvt | 0.73 | 4 | 1 | 0.75 | 9.7 |
| mc9 | pfet_01v8_lvt | 288 | 0.5 | 72 | 12 | 18 |
| dc9 | pfet_01v8_lvt | 12 | 2 | 1 | 0.75 | 15.1 |
| m3 | pfet_01v8_lvt | 64 | 0.5 | 16 | 2.7 | 18 |
| mirror_p | pfet_01v8_lvt | 18 | 2 | 9 | 2.7 | 12 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| first-stage ratio | 0.6655  | max 0.7 | 0.0345 | ss_cold | met |
| ratio at 3 sigma of mirror mismatch | 0.7877  | max 1 | 0.212 | ff_cold | met |
| I5 over I1 | 0.55  | min 0.15 | 0.4 | tt | met |
| VSG5 + headroom against VDD | 0.005214 V | max 0 | -0.00521 | sf_cold | NOT MET |
| M1 drain-source | 0.09479 V | min 0.12 | -0.0252 | sf_cold | NOT MET |
| pMOS feed of the VB1 replica | 0.1138 V | min 0.1 | 0.0138 | fs_cold | met |
| gain, least corner | 52.12 dB | min 58 | -5.88 | ff_hot | NOT MET |
| M5 diode's VSG over its saturation | -0.06861 V | min 0 | -0.0686 | ff_hot | NOT MET |
| room of M9's gate node | 0.1261 V | min 0.1 | 0.0261 | sf_cold | met |
| output range below VCM | 0.1131 V | min 0.05 | 0.0631 | ss_hot | met |
| output range above VCM | 0.07261 V | min 0.05 | 0.0226 | ss_hot | met |
| M7 drain-source over its saturation | 0.00538 V | min 0 | 0.00538 | fs_cold | met |
| pMOS feed of the VC7 diode | 0.07334 V | min 0.1 | -0.0267 | fs_cold | NOT MET |
| M9 drain-source over its saturation | 0.05209 V | min 0 | 0.0521 | sf_cold | met |
| nMOS sink of the VC9 diode | 0.03277 V | min 0.1 | -0.0672 | sf_cold | NOT MET |
| input offset sigma estimate | 1.5 mV | max 3 | 1.5 | tt | met |
| DC output offset at 3 sigma | 0.006257 V | max 0.2 | 0.194 | ss_cold | met |
| MIM area | 2.616e+04 um2 | max 7600 | -1.86e+04 | drawn | NOT MET |
| QFG high-pass corner at 27 C | 0.2249 Hz | max 1 | 0.775 | ff, r = 5.36e+11 ohm | met |
| gain at 1 kHz with the elements, least corner | 52.02 dB | min 58 | -5.98 | ff_hot | NOT MET |

| figure | value | where |
|---|---|---|
| gain at tt | 57.52 dB | tt |
| first-stage ratio at tt | 0.6412  | tt |
| unity-gain frequency at tt | 7.517 MHz | tt |
| gain at ff_hot | 52.12 dB | ff_hot |
| first-stage ratio at ff_hot | 0.469  | ff_hot |
| unity-gain frequency at ff_hot | 6.685 MHz | ff_hot |
| QFG attenuation C_G/C_T of M1 | 0.7579  | tt |
| C_T of M1's floating gate | 1319 fF | tt |
| QFG high-pass corner at 85 C | 15.47 Hz | ff, r = 7.8e+09 ohm |
| output-stage corner at 85 C, with 1 + gm7/gds | 401.3 Hz | ss_hot devices, factor 28.7, ff, r = 7.8e+09 ohm |

Output stage, with M9 at the first gm/ID step whose gate node keeps its room:

| corner | gain (dB) | first-stage ratio | VDS of M7 (V) | VC7 (V) | VSD of M9 (V) | VC9 (V) | VSG of M9 (V) | output range (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 57.5 | 0.641 | 0.123 | 0.635 | 0.186 | 0.347 | 0.333 | 0.227 to 0.503 |
| ss_cold | 57.0 | 0.665 | 0.098 | 0.682 | 0.151 | 0.088 | 0.576 | 0.185 to 0.510 |
| ss_hot | 55.2 | 0.625 | 0.143 | 0.646 | 0.184 | 0.321 | 0.312 | 0.267 to 0.453 |
| ff_hot | 52.1 | 0.469 | 0.142 | 0.590 | 0.217 | 0.583 | 0.116 | 0.266 to 0.499 |
| ff_cold | 59.5 | 0.663 | 0.099 | 0.630 | 0.182 | 0.350 | 0.383 | 0.184 to 0.558 |
| sf_cold | 55.9 | 0.646 | 0.102 | 0.626 | 0.149 | 0.033 | 0.634 | 0.188 to 0.513 |
| fs_cold | 58.5 | 0.650 | 0.094 | 0.687 | 0.183 | 0.330 | 0.319 | 0.180 to 0.476 |

| M9 gm/ID tried | W (um) | least room of its gate node | where | enough |
|---|---|---|---|---|
| 12 | 36 | -0.005 V | sf_cold | no |
| 14 | 72 | 0.038 V | sf_cold | no |
| 16 | 156 | 0.081 V | sf_cold | no |
| 18 | 480 | 0.137 V | sf_cold | yes |

| M1 gm/ID tried | W (um) | feed of the VB1 replica | where | enough |
|---|---|---|---|---|
| 20 | 16 | 0.069 V | fs_cold | no |
| 21 | 16 | 0.069 V | fs_cold | no |
| 22 | 32 | 0.098 V | fs_cold | no |
| 23 | 48 | 0.114 V | fs_cold | yes |

| I3/I1 tried | worst ratio | worst ratio at 3 sigma, -40 C | within bounds |
|---|---|---|---|
| 0.3 | 0.422 | 0.478 | yes |
| 0.35 | 0.500 | 0.575 | yes |
| 0.4 | 0.567 | 0.659 | yes |
| 0.45 | 0.665 | 0.788 | yes |
| 0.5 | 0.748 | 0.904 | no |
| 0.55 | 0.878 | 1.090 | no |
| 0.6 | 0.991 | 1.271 | no |
| 0.65 | 1.173 | 1.575 | no |
| 0.7 | 1.342 | 1.920 | no |
| 0.75 | 1.621 | 2.565 | no |
| 0.8 | 1.915 | 3.555 | no |
| 0.85 | 2.434 | 6.529 | no |

Gain at 1 kHz with the elements' high-pass corners:

| corner | gain (dB) | first-stage ratio | corners of FG1, FG3, FG7, FG9 (Hz) |
|---|---|---|---|
| tt | 57.4 | 0.639 | 0.645, 78.7, 0.606, 3.54 |
| ss_cold | 56.8 | 0.662 | 0.493, 98.9, 0.44, 4.31 |
| ss_hot | 55.1 | 0.624 | 1.49, 62.6, 3.05, 2.23 |
| ff_hot | 52.0 | 0.468 | 67, 65.9, 99.5, 2.37 |
| ff_cold | 59.3 | 0.660 | 0.647, 98.2, 0.532, 4.57 |
| sf_cold | 55.6 | 0.643 | 0.569, 108, 0.493, 4.85 |
| fs_cold | 58.3 | 0.647 | 0.625, 90.8, 0.534, 4.05 |

### QFG bias elements

Reference chain: 0.75 uA into the first stage; stage A nMOS, diode of 16, 8 in series into B; stage B pMOS, diode of 8, 8 in series into C; stage C nMOS, diode of 8; units 10 um long.

| gate | QFG device | element | I_PR at tt (A) | C_T at tt (fF) | least C_T for shift and ff_hot corner (fF) | high-pass corner at tt (Hz) | candidates judged | not in the tables |
|---|---|---|---|---|---|---|---|---|
| FG1 | nfet_01v8_lvt 48/1 | pMOS, L = 10 um, N = 4, k = 8, output of 4 | 3.56e-12 | 1324 | 0 | 0.645 | 336 | 0 |
| FG3 | pfet_01v8_lvt 32/1 | nMOS, L = 10 um, N = 2, k = 48, output of 2 | 3.63e-10 | 287 | 170 | 78.7 | 168 | 0 |
| FG7 | nfet_01v8_lvt 12/2 | pMOS, L = 20 um, N = 4, k = 8, output of 16 | 9.08e-13 | 425 | 0 | 0.606 | 336 | 0 |
| FG9 | pfet_01v8_lvt 64/1 | nMOS, L = 10 um, N = 2, k = 32, output of 16 | 5.18e-11 | 1398 | 170 | 3.54 | 168 | 0 |
| FG11 | nfet_01v8_lvt 8/2 | pMOS, L = 10 um, N = 8, k = 8, output of 4 | 3.56e-12 | 585 | 0 | 0.733 | 168 | 0 |

The least conductance of these elements is 1.19e-12 S (FG7 at ss_cold). Every bench of the OTA keeps gmin at or below 1.19e-14 S, a hundred times less.

| chain, current a diode unit (A) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| stage A | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 | 4.69e-08 |
| stage B | 7.03e-10 | 7.11e-10 | 6.87e-10 | 7.01e-10 | 7.23e-10 | 7.2e-10 | 7.14e-10 |
| stage C | 1.29e-11 | 1.27e-11 | 1.19e-11 | 1.35e-11 | 1.41e-11 | 1.37e-11 | 1.33e-11 |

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

#### FG3: nMOS, L = 10 um, N = 2, k = 48, output of 2

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.397 | 3.63e-10 | 1.42e-10 | 287 | 0.00202 | 0.012 | 78.7 | 0.138 |
| ss_cold | 0.127 | 3.72e-10 | 1.74e-10 | 280 | 0.00161 | 0.000 | 98.9 | 0.301 |
| ss_hot | 0.372 | 3.45e-10 | 1.14e-10 | 291 | 0.00254 | 6.516 | 62.6 | 0.179 |
| ff_hot | 0.645 | 3.73e-10 | 1.22e-10 | 294 | 0.00241 | 6.132 | 65.9 | -0.005 |
| ff_cold | 0.396 | 3.84e-10 | 1.74e-10 | 283 | 0.00162 | 0.000 | 98.2 | 0.117 |
| sf_cold | 0.070 | 3.88e-10 | 1.88e-10 | 277 | 0.00148 | 0.000 | 108 | 0.431 |
| fs_cold | 0.379 | 3.66e-10 | 1.63e-10 | 286 | 0.00175 | 0.000 | 90.8 | -0.002 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.001752 s | max 1 | 0.998 | fs_cold | met |
| gate shift by its own currents | 6.516 mV | max 7 | 0.484 | ss_hot | met |
| high-pass corner at ff_hot | 65.92 Hz | max 100 | 34.1 | ff_hot | met |
| replica headroom | -0.005423 V | min 0.08 | -0.0854 | ff_hot | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: replica headroom (83 of 83), gate shift by its own currents (82 of 83).

#### FG7: pMOS, L = 20 um, N = 4, k = 8, output of 16

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.582 | 9.08e-13 | 1.62e-12 | 425 | 0.262 | 0.000 | 0.606 | 0.551 |
| ss_cold | 0.644 | 8.07e-13 | 1.19e-12 | 429 | 0.362 | 0.000 | 0.44 | 0.338 |
| ss_hot | 0.580 | 2.99e-12 | 8.11e-12 | 423 | 0.0522 | 0.000 | 3.05 | 0.548 |
| ff_hot | 0.526 | 3.24e-12 | 2.64e-10 | 423 | 0.0016 | 0.000 | 99.5 | 0.526 |
| ff_cold | 0.593 | 9.11e-13 | 1.43e-12 | 429 | 0.299 | 0.000 | 0.532 | 0.483 |
| sf_cold | 0.587 | 8.81e-13 | 1.33e-12 | 429 | 0.323 | 0.000 | 0.493 | 0.220 |
| fs_cold | 0.650 | 8.37e-13 | 1.44e-12 | 429 | 0.298 | 0.000 | 0.534 | 0.604 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.3619 s | max 1 | 0.638 | ss_cold | met |
| gate shift by its own currents | 0 mV | max 7 | 7 | ss_hot | met |
| high-pass corner at ff_hot | 99.47 Hz | max 100 | 0.535 | ff_hot | met |
| replica headroom | 0.2199 V | min 0.08 | 0.14 | sf_cold | met |

#### FG9: nMOS, L = 10 um, N = 2, k = 32, output of 16

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.350 | 5.18e-11 | 3.11e-11 | 1398 | 0.045 | 0.054 | 3.54 | 0.243 |
| ss_cold | 0.087 | 5.22e-11 | 3.74e-11 | 1382 | 0.0369 | 0.000 | 4.31 | 0.388 |
| ss_hot | 0.321 | 4.89e-11 | 1.97e-11 | 1406 | 0.0713 | 37.802 | 2.23 | 0.308 |
| ff_hot | 0.592 | 5.2e-11 | 2.1e-11 | 1413 | 0.0672 | 35.489 | 2.37 | 0.123 |
| ff_cold | 0.355 | 5.75e-11 | 4e-11 | 1392 | 0.0348 | 0.000 | 4.57 | 0.203 |
| sf_cold | 0.031 | 5.64e-11 | 4.19e-11 | 1375 | 0.0328 | 0.000 | 4.85 | 0.517 |
| fs_cold | 0.336 | 5.23e-11 | 3.57e-11 | 1401 | 0.0393 | 0.000 | 4.05 | 0.086 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.03927 s | max 1 | 0.961 | fs_cold | met |
| gate shift by its own currents | 37.8 mV | max 50 | 12.2 | ss_hot | met |
| high-pass corner at ff_hot | 2.367 Hz | max 100 | 97.6 | ff_hot | met |
| replica headroom | 0.08593 V | min 0.08 | 0.00593 | fs_cold | met |
| servo crossover | 107.4 Hz | max 200 | 92.6 | sf_cold | met |
| servo phase margin | 90 deg | min 60 | 30 | sf_cold | met |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (30 of 31), replica headroom (23 of 31).

#### FG11: pMOS, L = 10 um, N = 8, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.615 | 3.56e-12 | 2.7e-12 | 585 | 0.217 | 0.000 | 0.733 | 0.570 |
| ss_cold | 0.674 | 3.24e-12 | 2.06e-12 | 587 | 0.285 | 0.000 | 0.558 | 0.359 |
| ss_hot | 0.618 | 4.23e-12 | 1.03e-11 | 584 | 0.0566 | 0.000 | 2.81 | 0.595 |
| ff_hot | 0.562 | 4.83e-12 | 2.84e-10 | 584 | 0.00206 | 0.000 | 77.4 | 0.562 |
| ff_cold | 0.622 | 3.65e-12 | 2.71e-12 | 587 | 0.217 | 0.000 | 0.733 | 0.496 |
| sf_cold | 0.615 | 3.52e-12 | 2.39e-12 | 587 | 0.246 | 0.000 | 0.648 | 0.235 |
| fs_cold | 0.680 | 3.35e-12 | 2.61e-12 | 587 | 0.225 | 0.000 | 0.708 | 0.623 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.285 s | max 1 | 0.715 | ss_cold | met |
| gate shift by its own currents | 0 mV | max 7 | 7 | ss_hot | met |
| high-pass corner at ff_hot | 77.37 Hz | max 100 | 22.6 | ff_hot | met |
| replica headroom | 0.2352 V | min 0.08 | 0.155 | sf_cold | met |

The servo's pair runs 4.69e-08 A a half and 9.38e-08 A in its reference half, copies k = 2 into each node and feeds 3.75e-07 A into VM.

| servo | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| gain at DC, today's stage (dB) | 25.6 | 27.1 | 24.8 | 24.4 | 26.7 | 26.9 | 26.8 |
| crossover, today's stage (Hz) | 67.7 | 97.2 | 38.8 | 39.4 | 98.9 | 107 | 88.3 |
| phase margin, today's stage (deg) | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| gain at DC, cascoded stage (dB) | 41.8 | 41.9 | 39.4 | 41.1 | 44.0 | 41.7 | 43.3 |
| crossover, cascoded stage (Hz) | 434 | 539 | 209 | 268 | 725 | 589 | 596 |

### The output's DC control (revision R5)

The fast common-mode loop's pair runs 187.5 nA a unit, with C_X = 500 fF onto FG11. Its gain is the pair's transconductance on its wells (gmbs from sizing/dc_loop/eta.csv) into VCMC, C_X over FG11's capacitance, and MC's gm over the outputs' conductance, and it holds above FG11's element corner only. The crossover puts one pole at the outputs with 2 pF and C_C.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| fast common-mode loop's gain, today's stage (dB) | 4.1 | 5.3 | 4.1 | 0.4 | 4.2 | 5.8 | 3.2 |
| fast common-mode loop's crossover, today's stage (Hz) | 4.25e+05 | 5.52e+05 | 3.96e+05 | 2.65e+05 | 4.88e+05 | 6.11e+05 | 4.18e+05 |
| fast common-mode loop's gain, cascoded stage (dB) | 20.2 | 20.2 | 18.7 | 17.1 | 21.5 | 20.6 | 19.8 |
| fast common-mode loop's crossover, cascoded stage (Hz) | 4.25e+05 | 5.52e+05 | 3.96e+05 | 2.65e+05 | 4.88e+05 | 6.11e+05 | 4.18e+05 |
| servo's common-mode gain at DC, today's stage (dB) | 47.2 | 49.3 | 45.6 | 45.0 | 48.8 | 49.1 | 48.9 |
| servo's common-mode gain at DC, cascoded stage (dB) | 63.3 | 64.2 | 60.2 | 61.6 | 66.1 | 63.9 | 65.5 |
| servo's common-mode crossover with FG9's pole, today's stage (Hz) | 809 | 1.26e+03 | 425 | 420 | 1.26e+03 | 1.38e+03 | 1.13e+03 |
| first stage's common-mode path at 1 kHz, real part, tail at 0.1 V, today's stage | -3.069 | -2.221 | -4.325 | -3.373 | -2.112 | -2.046 | -2.148 |
| first stage's common-mode path at 1 kHz, real part, tail at 0.2 V, today's stage | -0.562 | -0.532 | -0.602 | -0.504 | -0.544 | -0.516 | -0.531 |
| first stage's common-mode path at 1 kHz, real part, tail at 0.1 V, cascoded stage | -14.563 | -8.487 | -17.708 | -17.823 | -10.927 | -7.727 | -10.366 |

The common-mode path is the return ratio of the outputs' common mode fed back to the inputs with SNP and SNN held, negative where it has the positive-feedback sign. Today's stage is out_n, out_p and the drawn C_G5 and C_G9; the cascoded stage is the sizing code's with the plan's. The tail is B of bias_n at its drain-source, the plan's vtail_min_v and the tables' next step. M1's body effect is left out.

Offset of the servo, sigma referred to its input (mV), A_VT from the plan:

| term | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| pair A and B | 0.90 | 0.90 | 0.90 | 0.90 | 0.90 | 0.90 | 0.90 |
| loads and copies (servo_p A/E, B/F) | 1.20 | 1.09 | 1.31 | 1.28 | 1.08 | 1.10 | 1.07 |
| sinks P and N (servo_n) | 1.68 | 1.65 | 1.69 | 1.70 | 1.65 | 1.66 | 1.65 |
| diodes P and N (servo_dm) | 0.98 | 0.89 | 1.07 | 1.04 | 0.88 | 0.89 | 0.88 |
| output stage (M9, M7, MC7 against M10, M8, MC8) over the servo's gain | 3.04 | 2.69 | 3.28 | 3.36 | 2.76 | 2.68 | 2.78 |
| all | 3.91 | 3.57 | 4.16 | 4.21 | 3.62 | 3.57 | 3.63 |

Headroom of the servo's and the fast loop's branches, |VDS| less its saturation (V):

| branch | ss_cold | sf_cold | fs_cold |
|---|---|---|---|
| servo pair's tail T (bias_n) | -0.008 - 0.100 = -0.108 | 0.048 - 0.099 = -0.051 | -0.016 - 0.098 = -0.114 |
| servo pair's half A, drain on XP | 0.214 - 0.080 = +0.133 | 0.103 - 0.080 = +0.022 | 0.462 - 0.080 = +0.381 |
| servo pair's reference C, drain on XR | 0.214 - 0.080 = +0.133 | 0.103 - 0.080 = +0.022 | 0.462 - 0.080 = +0.381 |
| servo copy E into VB9P (servo_p) | 0.673 - 0.093 = +0.580 | 0.729 - 0.093 = +0.636 | 0.424 - 0.094 = +0.329 |
| servo sink P at VB9P (servo_n) | 0.087 - 0.080 = +0.007 | 0.031 - 0.080 = -0.049 | 0.336 - 0.080 = +0.256 |
| servo copy G into XRN (servo_p) | 0.349 - 0.093 = +0.256 | 0.405 - 0.093 = +0.312 | 0.341 - 0.094 = +0.246 |
| servo feed M of VM (servo_p) | 0.118 - 0.093 = +0.025 | 0.119 - 0.093 = +0.027 | 0.110 - 0.095 = +0.015 |
| fast loop's tail C (bias_p) | 0.110 - 0.135 = -0.025 | 0.070 - 0.130 = -0.060 | 0.286 - 0.135 = +0.151 |
| cm_pair's half A, drain on XA | 0.171 - 0.153 = +0.019 | 0.271 - 0.145 = +0.127 | -0.014 - 0.180 = -0.194 |
| cm_pair's reference C, drain on XR | 0.171 - 0.153 = +0.019 | 0.271 - 0.145 = +0.127 | -0.014 - 0.180 = -0.194 |
| cm_n copies C and E at VCMC | 0.553 - 0.080 = +0.472 | 0.492 - 0.080 = +0.412 | 0.562 - 0.080 = +0.482 |
| rep_m9 copy A into VCMC | 0.207 - 0.109 = +0.099 | 0.268 - 0.106 = +0.162 | 0.198 - 0.116 = +0.081 |
| bias_p feed F of VCMC | 0.207 - 0.124 = +0.084 | 0.268 - 0.119 = +0.149 | 0.198 - 0.137 = +0.061 |
| cm_n copy G into XRP | 0.127 - 0.080 = +0.047 | 0.070 - 0.080 = -0.010 | 0.379 - 0.080 = +0.298 |

Area of the servo's cells, the fast loop's and the elements' (um2). Gate area is units times W L from the descriptions; drawn area is the outline in the cell's pin view.

| group | cell | instances | gate area | drawn area |
|---|---|---|---|---|
| servo | servo_pair | 1 | 320 | 2800 |
| servo | servo_p | 1 | 1152 | 10783 |
| servo | servo_n | 1 | 448 | 3268 |
| servo | servo_dm | 1 | 512 | 3186 |
| fast loop | cm_pair | 1 | 40 | 1540 |
| fast loop | cm_n | 1 | 296 | 4646 |
| fast loop | rep_m9 | 1 | 40 | 628 |
| elements | pr_m1 | 1 | 67 | 2247 |
| elements | pr_m3 | 1 | 218 | 6531 |
| elements | pr_m7 | 1 | 134 | 4175 |
| elements | pr_m9 | 2 | 143 | 4060 |
| elements | pr_mc | 1 | 67 | 1999 |
| elements | pr_ref_n | 1 | 235 | 8395 |
| elements | pr_ref_p | 1 | 210 | 6738 |
| servo | all, as placed | | 2432 | 20036 |
| fast loop | all, as placed | | 376 | 6813 |
| elements | all, as placed | | 1218 | 38204 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| servo pair's tail T (bias_n) over its saturation | -0.114 V | min 0 | -0.114 | fs_cold | NOT MET |
| servo pair's half A, drain on XP over its saturation | 0.02234 V | min 0 | 0.0223 | sf_cold | met |
| servo pair's reference C, drain on XR over its saturation | 0.02234 V | min 0 | 0.0223 | sf_cold | met |
| servo copy E into VB9P (servo_p) over its saturation | 0.3295 V | min 0 | 0.329 | fs_cold | met |
| servo sink P at VB9P (servo_n) over its saturation | -0.04917 V | min 0 | -0.0492 | sf_cold | NOT MET |
| servo copy G into XRN (servo_p) over its saturation | 0.2464 V | min 0 | 0.246 | fs_cold | met |
| servo feed M of VM (servo_p) over its saturation | 0.01502 V | min 0 | 0.015 | fs_cold | met |
| fast loop's tail C (bias_p) over its saturation | -0.06005 V | min 0 | -0.06 | sf_cold | NOT MET |
| cm_pair's half A, drain on XA over its saturation | -0.1939 V | min 0 | -0.194 | fs_cold | NOT MET |
| cm_pair's reference C, drain on XR over its saturation | -0.1939 V | min 0 | -0.194 | fs_cold | NOT MET |
| cm_n copies C and E at VCMC over its saturation | 0.4118 V | min 0 | 0.412 | sf_cold | met |
| rep_m9 copy A into VCMC over its saturation | 0.08131 V | min 0 | 0.0813 | fs_cold | met |
| bias_p feed F of VCMC over its saturation | 0.06051 V | min 0 | 0.0605 | fs_cold | met |
| cm_n copy G into XRP over its saturation | -0.01006 V | min 0 | -0.0101 | sf_cold | NOT MET |
| servo offset sigma estimate, input-referred | 3.912 mV | max 3 | -0.912 | tt | NOT MET |

## ihp-sg13g2

I3/I1 = 0.45

| role | device | W (um) | L (um) | units | I (uA) | gm/ID at tt |
|---|---|---|---|---|---|---|
| m1 | sg13_lv_nmos | 8 | 1 | 4 | 6 | 20 |
| m5 | sg13_lv_pmos | 16 | 1 | 4 | 3.3 | 20.1 |
| m7 | sg13_lv_nmos | 44 | 4 | 11 | 12 | 18 |
| m9 | sg13_lv_pmos | 45 | 2 | 9 | 12 | 15 |
| mirror_n | sg13_lv_nmos | 8 | 2 | 4 | 12 | 12 |
| m13 | sg13_lv_pmos | 8 | 1 | 4 | 1.5 | 20 |
| mc7 | sg13_lv_nmos | 16 | 1 | 4 | 12 | 20 |
| dc7 | sg13_lv_nmos | 0.33 | 4 | 1 | 0.75 | 8.1 |
| mc9 | sg13_lv_pmos | 64 | 1 | 16 | 12 | 20 |
| dc9 | sg13_lv_pmos | 0.8 | 2 | 1 | 0.75 | 9.1 |
| m3 | sg13_lv_pmos | 16 | 1 | 4 | 2.7 | 17 |
| mirror_p | sg13_lv_pmos | 6 | 2 | 3 | 2.7 | 12 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| first-stage ratio | 0.684  | max 0.7 | 0.016 | ff_cold | met |
| ratio at 3 sigma of mirror mismatch | 0.7562  | max 1 | 0.244 | ff_cold | met |
| I5 over I1 | 0.55  | min 0.15 | 0.4 | tt | met |
| VSG5 + headroom against VDD | -0.09246 V | max 0 | 0.0925 | ss_cold | met |
| M1 drain-source | 0.1925 V | min 0.12 | 0.0725 | ss_cold | met |
| pMOS feed of the VB1 replica | 0.27 V | min 0.1 | 0.17 | ss_cold | met |
| gain, least corner | 63.95 dB | min 58 | 5.95 | ss_hot | met |
| M5 diode's VSG over its saturation | 0.1703 V | min 0 | 0.17 | ff_hot | met |
| room of M9's gate node | 0.2498 V | min 0.1 | 0.15 | ss_cold | met |
| output range below VCM | 0.07425 V | min 0.05 | 0.0243 | ss_hot | met |
| output range above VCM | 0.07324 V | min 0.05 | 0.0232 | ss_hot | met |
| M7 drain-source over its saturation | 0.01563 V | min 0 | 0.0156 | ss_cold | met |
| pMOS feed of the VC7 diode | 0.2627 V | min 0.1 | 0.163 | ss_cold | met |
| M9 drain-source over its saturation | 0.01328 V | min 0 | 0.0133 | ff_cold | met |
| nMOS sink of the VC9 diode | 0.1615 V | min 0.1 | 0.0615 | ss_cold | met |
| input offset sigma estimate | 1.306 mV | max 3 | 1.69 | tt | met |
| DC output offset at 3 sigma | 0.004724 V | max 0.2 | 0.195 | ff_hot | met |
| MIM area | 2.822e+04 um2 | max 7600 | -2.06e+04 | drawn | NOT MET |
| QFG high-pass corner at 27 C | 0.07508 Hz | max 1 | 0.925 | ff, r = 1.85e+12 ohm | met |
| gain at 1 kHz with the elements, least corner | 49.16 dB | min 58 | -8.84 | ss_cold | NOT MET |

| figure | value | where |
|---|---|---|
| gain at tt | 64.19 dB | tt |
| first-stage ratio at tt | 0.6839  | tt |
| unity-gain frequency at tt | 7.02 MHz | tt |
| gain at ff_hot | 67.46 dB | ff_hot |
| first-stage ratio at ff_hot | 0.6798  | ff_hot |
| unity-gain frequency at ff_hot | 6.083 MHz | ff_hot |
| QFG attenuation C_G/C_T of M1 | 0.8726  | tt |
| C_T of M1's floating gate | 1146 fF | tt |
| QFG high-pass corner at 85 C | 1.649 Hz | ff, r = 8.42e+10 ohm |
| output-stage corner at 85 C, with 1 + gm7/gds | 34.59 Hz | ss_hot devices, factor 34.1, ff, r = 8.42e+10 ohm |

Output stage, with M9 at the first gm/ID step whose gate node keeps its room:

| corner | gain (dB) | first-stage ratio | VDS of M7 (V) | VC7 (V) | VSD of M9 (V) | VC9 (V) | VSG of M9 (V) | output range (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 64.2 | 0.684 | 0.153 | 0.450 | 0.158 | 0.260 | 0.437 | 0.257 to 0.538 |
| ss_cold | 65.0 | 0.678 | 0.110 | 0.497 | 0.134 | 0.162 | 0.510 | 0.195 to 0.545 |
| ss_hot | 63.9 | 0.678 | 0.182 | 0.495 | 0.183 | 0.184 | 0.456 | 0.306 to 0.453 |
| ff_hot | 67.5 | 0.680 | 0.194 | 0.404 | 0.178 | 0.373 | 0.351 | 0.318 to 0.538 |
| ff_cold | 67.3 | 0.684 | 0.122 | 0.409 | 0.132 | 0.344 | 0.409 | 0.206 to 0.628 |
| sf_cold | 65.4 | 0.678 | 0.114 | 0.476 | 0.133 | 0.236 | 0.436 | 0.199 to 0.545 |
| fs_cold | 66.2 | 0.682 | 0.119 | 0.431 | 0.135 | 0.185 | 0.486 | 0.203 to 0.544 |

| M9 gm/ID tried | W (um) | least room of its gate node | where | enough |
|---|---|---|---|---|
| 15 | 45 | 0.254 V | ss_cold | yes |

| M1 gm/ID tried | W (um) | feed of the VB1 replica | where | enough |
|---|---|---|---|---|
| 20 | 8 | 0.270 V | ss_cold | yes |

| I3/I1 tried | worst ratio | worst ratio at 3 sigma, -40 C | within bounds |
|---|---|---|---|
| 0.3 | 0.396 | 0.425 | yes |
| 0.35 | 0.454 | 0.489 | yes |
| 0.4 | 0.608 | 0.666 | yes |
| 0.45 | 0.684 | 0.756 | yes |
| 0.5 | 0.772 | 0.860 | no |
| 0.55 | 0.877 | 0.982 | no |
| 0.6 | 1.001 | 1.132 | no |
| 0.65 | 1.149 | 1.323 | no |
| 0.7 | 1.332 | 1.587 | no |
| 0.75 | 1.567 | 1.964 | no |
| 0.8 | 1.906 | 2.563 | no |
| 0.85 | 2.412 | 3.707 | no |

Gain at 1 kHz with the elements' high-pass corners:

| corner | gain (dB) | first-stage ratio | corners of FG1, FG3, FG7, FG9 (Hz) |
|---|---|---|---|
| tt | 49.6 | 0.530 | 120, 877, 2.15e+03, 2.9e+03 |
| ss_cold | 49.2 | 0.498 | 140, 1e+03, 2.41e+03, 3.34e+03 |
| ss_hot | 50.7 | 0.537 | 107, 821, 1.88e+03, 2.54e+03 |
| ff_hot | 50.5 | 0.426 | 237, 1.4e+03, 2.86e+03, 2.7e+03 |
| ff_cold | 50.8 | 0.493 | 152, 1.05e+03, 2.59e+03, 3.46e+03 |
| sf_cold | 49.5 | 0.498 | 144, 1e+03, 2.45e+03, 3.32e+03 |
| fs_cold | 49.7 | 0.490 | 148, 1.05e+03, 2.54e+03, 3.51e+03 |

### QFG bias elements

Reference chain: 0.75 uA into the first stage; stage A nMOS, diode of 16, 8 in series into B; stage B pMOS, diode of 2, 2 in series into C; stage C nMOS, diode of 2; units 10 um long.

| gate | QFG device | element | I_PR at tt (A) | C_T at tt (fF) | least C_T for shift and ff_hot corner (fF) | high-pass corner at tt (Hz) | candidates judged | not in the tables |
|---|---|---|---|---|---|---|---|---|
| FG1 | sg13_lv_nmos 8/1 | pMOS, L = 10 um, N = 8, k = 1, output of 4 | 1.8e-10 | 1150 | 1481 | 120 | 96 | 0 |
| FG3 | sg13_lv_pmos 16/1 | nMOS, L = 20 um, N = 2, k = 8, output of 4 | 7.22e-10 | 297 | 3962 | 877 | 96 | 0 |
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

#### FG3: nMOS, L = 20 um, N = 2, k = 8, output of 4

| corner | VB (V) | I_PR (A) | G (S) | C_T (fF) | C_T/G (s) | shift (mV) | corner (Hz) | headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.423 | 7.22e-10 | 1.63e-09 | 297 | 0.000181 | 4.193 | 877 | 0.273 |
| ss_cold | 0.300 | 6.97e-10 | 1.89e-09 | 300 | 0.000159 | 1.425 | 1e+03 | 0.251 |
| ss_hot | 0.373 | 7.27e-10 | 1.5e-09 | 292 | 0.000194 | 1.881 | 821 | 0.307 |
| ff_hot | 0.556 | 7.4e-10 | 2.59e-09 | 295 | 0.000114 | 6.737 | 1.4e+03 | 0.258 |
| ff_cold | 0.480 | 7.18e-10 | 2.01e-09 | 304 | 0.000151 | 6.257 | 1.05e+03 | 0.225 |
| sf_cold | 0.373 | 7.01e-10 | 1.91e-09 | 303 | 0.000159 | 4.094 | 1e+03 | 0.193 |
| fs_cold | 0.323 | 7.13e-10 | 2e-09 | 301 | 0.000151 | 1.966 | 1.05e+03 | 0.295 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 0.0001591 s | max 1 | 1 | ss_cold | met |
| gate shift by its own currents | 6.737 mV | max 7 | 0.263 | ff_hot | met |
| high-pass corner at ff_hot | 1397 Hz | max 100 | -1.3e+03 | ff_hot | NOT MET |
| replica headroom | 0.1926 V | min 0.08 | 0.113 | sf_cold | met |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (46 of 46), high-pass corner at ff_hot (46 of 46), replica headroom (30 of 46).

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
| tt | 0.367 | 1.44e-09 | 2.25e-08 | 1235 | 5.49e-05 | 2.508 | 2.9e+03 | 0.249 | 3.4e+06 / 3.4e+06 |
| ss_cold | 0.254 | 1.39e-09 | 2.62e-08 | 1246 | 4.76e-05 | 0.839 | 3.34e+03 | 0.234 | 4.64e+06 / 4.64e+06 |
| ss_hot | 0.308 | 1.44e-09 | 1.93e-08 | 1206 | 6.26e-05 | 1.375 | 2.54e+03 | 0.281 | 2.91e+06 / 2.91e+06 |
| ff_hot | 0.492 | 1.47e-09 | 2.09e-08 | 1231 | 5.89e-05 | 6.817 | 2.7e+03 | 0.246 | 3.78e+06 / 3.78e+06 |
| ff_cold | 0.436 | 1.43e-09 | 2.78e-08 | 1278 | 4.6e-05 | 2.783 | 3.46e+03 | 0.206 | 5.84e+06 / 5.84e+06 |
| sf_cold | 0.328 | 1.4e-09 | 2.65e-08 | 1268 | 4.79e-05 | 2.308 | 3.32e+03 | 0.175 | 4.67e+06 / 4.67e+06 |
| fs_cold | 0.277 | 1.42e-09 | 2.76e-08 | 1252 | 4.54e-05 | 1.159 | 3.51e+03 | 0.278 | 5.59e+06 / 5.59e+06 |

| budget | value | limit | margin | where | |
|---|---|---|---|---|---|
| C_T/G at -40 C | 4.789e-05 s | max 1 | 1 | sf_cold | met |
| gate shift by its own currents | 6.817 mV | max 7 | 0.183 | ff_hot | met |
| high-pass corner at ff_hot | 2702 Hz | max 100 | -2.6e+03 | ff_hot | NOT MET |
| replica headroom | 0.1748 V | min 0.08 | 0.0948 | sf_cold | met |
| DC loop crossover, common mode | 5.837e+06 Hz | max 30 | -5.84e+06 | ff_cold | NOT MET |
| DC loop crossover, differential mode | 5.837e+06 Hz | max 30 | -5.84e+06 | ff_cold | NOT MET |

The corner at tt stays above 1 Hz: every candidate with a lower corner misses: gate shift by its own currents (94 of 94), DC loop crossover, common mode (94 of 94), DC loop crossover, differential mode (94 of 94), high-pass corner at ff_hot (85 of 94), replica headroom (48 of 94).

| DC loop gain at DC (dB) | tt | ss_cold | ss_hot | ff_hot | ff_cold | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| common mode | 61.4 | 62.9 | 61.2 | 62.9 | 64.5 | 63.0 | 64.0 |
| differential mode | 61.4 | 62.9 | 61.2 | 62.9 | 64.5 | 63.0 | 64.0 |
