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
