# Unit-device runs on four open sizing questions

We ran small unit-device ngspice decks for four questions that the baytiler architecture leaves to the sizing (sections "Topology" and "Budgets (first cut, both kits)"). Each deck prints `name = value` lines. `run.sh` copies every deck once per corner with the model section, temperature and supply replaced, runs each copy in a folder of its own outside the repository beside a copy of the kit's `.spiceinit`, and collects the printed lines there (`/tmp/baytiler-review` unless `OUT` says otherwise). Every run is single-threaded (`OMP_NUM_THREADS=1` and `num_threads=1`), at most three run at once, and no deck uses random numbers. The whole set takes about 13 s.

## Setup

| corner | sky130A section | ihp-sg13g2 section | supply | temperature |
|---|---|---|---|---|
| tt | tt | mos_tt | 0.80 V | 27 C |
| ss_cold | ss | mos_ss | 0.76 V | -40 C |
| ff_hot | ff | mos_ff | 0.84 V | 85 C |
| sf_cold | sf | mos_sf | 0.76 V | -40 C |
| tt at 85 C | tt | mos_tt | 0.80 V | 85 C |

- sky130A uses `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` from the combined library, and ihp-sg13g2 uses `sg13_lv_nmos` and `sg13_lv_pmos` from `cornerMOSlv.lib`.
- Widths that the questions ask us to find were fitted once at tt and are then held fixed at every corner. Each deck prints its fit figure at tt, so the fit can be read from the same runs.
- The ihp-sg13g2 pMOS is drawn in fingers of about 5 um. In a single finger much wider than 10 um the PSP model gives less current as the width grows (at VSG = 0.40 V and L = 1 um, 3.2 uA at 20 um and 0.3 uA at 37 um), so wide single fingers must be avoided in the sizing tables too.
- Note that the `sf` section of the sky130A library moves the lvt nMOS threshold by -27 mV and the lvt pMOS threshold by -149 mV (the pMOS is then slower than in `ss`). At sf_cold the sky130A pMOS diode therefore needs more voltage than at ss_cold.

## Case 1, output-stage diode M7

M7 is diode-connected at DC. We fitted its width so that it carries 12 uA at VGS = 0.40 V at tt, then measured VGS at 12 uA and the current at VGS = VDD/2 (the output common mode that the CMFB holds) at each corner. The last column is the current of both output sides when the CMFB holds VDD/2.

| kit | deck | corner | W / L (um) | VGS at 12 uA | I at VDD/2, one side | both sides |
|---|---|---|---|---|---|---|
| sky130A | case1_output_diode | tt | 293 / 2 | 400 mV | 12.0 uA at 0.40 V | 24.0 uA |
| sky130A | case1_output_diode | ss_cold | 293 / 2 | 472 mV | 0.60 uA at 0.38 V | 1.2 uA |
| sky130A | case1_output_diode | ff_hot | 293 / 2 | 338 mV | 64.7 uA at 0.42 V | 129 uA |
| ihp-sg13g2 | case1_output_diode | tt | 6.5 / 4 | 400 mV | 12.0 uA at 0.40 V | 24.0 uA |
| ihp-sg13g2 | case1_output_diode | ss_cold | 6.5 / 4 | 443 mV | 5.2 uA at 0.38 V | 10.5 uA |
| ihp-sg13g2 | case1_output_diode | ff_hot | 6.5 / 4 | 359 mV | 18.5 uA at 0.42 V | 37.0 uA |

- On sky130A the diode voltage at 12 uA spans 134 mV across the corners, while VDD/2 moves by only 40 mV. A CMFB that holds the diode at VDD/2 sets the output-stage current between 1.2 uA and 129 uA. At ff_hot the output stage alone is twice the 60 uA limit, and at ss_cold the stage has almost no current left for gain or slew. The diode-returned M7 and a CMFB at VDD/2 cannot coexist on sky130A.
- On ihp-sg13g2 the spread is 10.5 to 37 uA. With the other budget rows at their nominal 21 uA the total at ff_hot is 58 uA, which leaves 2 uA under the 60 uA limit for every other mirror error. This holds only if the rest of the block does not grow at ff_hot.
- M7 on sky130A at L = 2 um needs 293 um of width to carry 12 uA at 0.40 V, so its gate and drain capacitance must enter the pole and C_T estimates.

## Case 2, well current of the bulk-driven error device

The device is a pMOS of W = 4 um and L = 1 um in one finger, with source at 0.76 V at both temperatures, gate and drain at 0.30 V and the well below the source. The sky130A subcircuit defaults to zero junction area, so the deck sets 0.29 um long source and drain diffusions (AS = AD = 1.16 um2, PS = PD = 8.58 um). The ihp-sg13g2 subcircuit computes its own. gmin is 1e-18 S. The voltage column is the well current times 5e11 ohm (two pseudo-resistors of 1e12 ohm in parallel).

| kit | deck | corner | well below source | well current | drop on 5e11 ohm |
|---|---|---|---|---|---|
| sky130A | case2_bulk_pair_well | tt | 0.25 V | 0.57 pA | 0.28 V |
| sky130A | case2_bulk_pair_well | tt at 85 C | 0.25 V | 87 pA | 43 V |
| sky130A | case2_bulk_pair_well | tt | 0.38 V | 22.6 pA | 11.3 V |
| sky130A | case2_bulk_pair_well | tt at 85 C | 0.38 V | 1.92 nA | 959 V |
| ihp-sg13g2 | case2_bulk_pair_well | tt | 0.25 V | 0.66 pA | 0.33 V |
| ihp-sg13g2 | case2_bulk_pair_well | tt at 85 C | 0.25 V | 95 pA | 47 V |
| ihp-sg13g2 | case2_bulk_pair_well | tt | 0.38 V | 9.1 pA | 4.5 V |
| ihp-sg13g2 | case2_bulk_pair_well | tt at 85 C | 0.38 V | 0.95 nA | 476 V |

- A drop larger than the forward bias means the pseudo-resistors cannot hold the well. The well would then follow the junction instead of the output common mode. Even the mildest case (0.25 V at 27 C) drops more than the forward bias itself.
- The questions place the well at 0.38 to 0.51 V under a source at 0.76 V, which is a forward bias of 0.25 to 0.38 V, not "up to 0.25 V" as the architecture states. We ran both ends.
- At the default gmin of 1e-12 S the sky130A well current at 27 C reads 0.61 pA instead of 0.57 pA. The ihp-sg13g2 run does not change with gmin.
- The drain currents are 1.2 uA (sky130A) and 4.8 uA (ihp-sg13g2) at 27 C.
- The transistor models hold no vertical pnp (source, well, substrate), so the figures are the junction current seen at the well terminal of the model only.
- Sensing the output common mode through pseudo-resistors into a forward-biased well does not work on either kit. The well of the error pair must sit at or above its source, or be driven from a low-impedance node.

## Case 3, low-frequency corner of the diode-returned output stage

We built one output side at tt on sky130A with the case 1 M7 (293 um / 2 um) and an M9 of L = 2 um carrying the same current. M9 is four units of 257 um, which gives VSG9 = 0.40 V at 12 uA (the level of VO1 when VSG5 is 0.40 V). Its gate comes from a matched pMOS diode at 12 uA. R = 1e12 ohm and C_T = 1.13 pF.

| figure | value | deck, corner |
|---|---|---|
| I7 | 12.0 uA | case3_output_corner, tt |
| V(out) | 400 mV | case3_output_corner, tt |
| gm7 | 297 uS | case3_output_corner, tt |
| gds7 | 3.23 uS | case3_output_corner, tt |
| gds9 | 2.50 uS | case3_output_corner, tt |
| gm7/(gds7 + gds9) | 51.8 | case3_output_corner, tt |
| 1 + gm7/gds | 52.8 | case3_output_corner, tt |
| 1/(2 pi R C_T) | 0.141 Hz | case3_output_corner, tt |
| corner of the diode-returned stage | 7.4 Hz | case3_output_corner, tt |

- The arithmetic holds (0.141 Hz times 52.8 is 7.44 Hz). The output-stage corner is 53 times the floating-gate corner and lies above the 1 Hz bound that the architecture keeps for the QFG corner at 27 C.
- If the pseudo-resistor falls tenfold every 30 C, as the architecture states, the same factor puts this corner near 640 Hz at 85 C. This is a scaling of the tt figures, not a run. The fixed frequency of the loop_dm gain figure must stay above it.
- M9 at 12 uA and VSG = 0.40 V with L = 2 um is 1 mm wide on sky130A.

## Case 4, VB1 replica stack

The stack is a tail copy (8 um / 1 um), a diode-connected M1 copy (8 um / 1 um, gate and drain on VB1) and a diode-connected M5 copy (L = 1 um) from VB1 to VDD. The tail gate is taken at each corner from a helper tail held at 6 uA and VDS = 0.30 V. For sky130A the M5 copy needs 194 um to reach VSG5 = 0.40 V at 6 uA at tt, beyond the 100 um that was allowed, so every deck runs two stacks (M5 at the fitted width and at 100 um). On ihp-sg13g2 the fit is 24.3 um in five fingers. The "needed" column is VGS1 + VSG5 + 0.1 V at 6 uA, with VGS1 taken from a separate M1 diode whose source sits at 0.1 V.

| kit | deck | corner | M5 W | VGS1 at 6 uA | VSG5 at 6 uA | needed | VDD | branch current | VB1 | tail VDS |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | case4_vb1_replica | tt | 194 um | 544 mV | 400 mV | 1044 mV | 800 mV | 1.45 uA | 475 mV | 13.4 mV |
| sky130A | case4_vb1_replica | tt | 100 um | 544 mV | 438 mV | 1082 mV | 800 mV | 1.07 uA | 457 mV | 9.6 mV |
| sky130A | case4_vb1_replica | ss_cold | 194 um | 604 mV | 618 mV | 1323 mV | 760 mV | 14 nA | 382 mV | 0.1 mV |
| sky130A | case4_vb1_replica | ss_cold | 100 um | 604 mV | 652 mV | 1356 mV | 760 mV | 10 nA | 372 mV | 0.1 mV |
| sky130A | case4_vb1_replica | sf_cold | 194 um | 552 mV | 672 mV | 1325 mV | 760 mV | 13 nA | 328 mV | 0.1 mV |
| sky130A | case4_vb1_replica | sf_cold | 100 um | 552 mV | 706 mV | 1358 mV | 760 mV | 9 nA | 319 mV | 0.1 mV |
| ihp-sg13g2 | case4_vb1_replica | tt | 24.3 um | 278 mV | 400 mV | 778 mV | 800 mV | 5.17 uA | 408 mV | 133 mV |
| ihp-sg13g2 | case4_vb1_replica | tt | 100 um | 278 mV | 337 mV | 714 mV | 800 mV | 5.44 uA | 467 mV | 185 mV |
| ihp-sg13g2 | case4_vb1_replica | ss_cold | 24.3 um | 358 mV | 477 mV | 935 mV | 760 mV | 1.94 uA | 326 mV | 16 mV |
| ihp-sg13g2 | case4_vb1_replica | ss_cold | 100 um | 358 mV | 425 mV | 883 mV | 760 mV | 3.03 uA | 355 mV | 30 mV |
| ihp-sg13g2 | case4_vb1_replica | sf_cold | 24.3 um | 337 mV | 407 mV | 843 mV | 760 mV | 4.12 uA | 369 mV | 52 mV |
| ihp-sg13g2 | case4_vb1_replica | sf_cold | 100 um | 337 mV | 355 mV | 792 mV | 760 mV | 4.78 uA | 412 mV | 86 mV |

- On sky130A the stack needs about 1.32 V at ss_cold and sf_cold against 0.76 V, and it does not fit even at tt (1.04 V against 0.80 V). The branch collapses to about 10 nA with the tail in deep triode. At ss_cold VGS1 + 0.1 V alone is 0.70 V, which leaves 60 mV for VSG5. No width of M5 makes the stack fit unless M1 runs at a much lower current density. VSG5 is 618 mV at 194 um, and widening M5 from 100 to 194 um gains only 34 mV, so the rule VSG5 + 0.2 V at or below 0.76 V also fails on its own.
- On ihp-sg13g2 the stack fits at tt. At ss_cold it needs 0.88 to 0.94 V and carries 2 to 3 uA, and at sf_cold it needs 0.79 to 0.84 V and carries 4.1 to 4.8 uA.
- The ihp-sg13g2 stacks carry less than 6 uA even at tt, because the tail loses about 14% of its current between VDS = 0.30 V and 0.13 V.

## Summary

| case | sky130A | ihp-sg13g2 |
|---|---|---|
| 1, diode-returned M7 with a CMFB at VDD/2 inside 60 uA | does not hold (1.2 to 129 uA in the output stage) | partly (10.5 to 37 uA, 58 uA total at ff_hot) |
| 2, forward-biased well sensed through 5e11 ohm | does not hold (0.28 V at 27 C, 43 V at 85 C) | does not hold (0.33 V at 27 C, 47 V at 85 C) |
| 3, corner of the diode-returned stage | holds as arithmetic (factor 52.8, 7.4 Hz at 27 C) | not run |
| 4, VB1 replica in 0.76 V | does not hold (needs 1.32 V) | partly (fits at tt, needs 0.79 to 0.94 V at the cold corners) |

## Not run

- Case 3 on ihp-sg13g2, and case 3 at any corner other than tt.
- The dependence of gds9 on the width of M9. We ran only the 1 mm M9 that sits at VSG9 = 0.40 V.
- Case 1 and case 4 at ss_hot, ff_cold and fs_cold, and case 2 at -40 C or at other process sections.
- The vertical pnp under the forward-biased source of case 2. No transistor model here includes it.
- Any mismatch sample. Every figure above is a corner figure.
