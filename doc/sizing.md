# Sizing of the QFG OTA

The OTA is sized by code that reads simulated device data, so a change of kit or corner is a rerun. Three steps feed it.

| step | command | output |
|---|---|---|
| gm/ID tables of the unit devices, 5 process sections at -40, 27 and 85 C | `make gmid` (`sizing/gmid/run.py`, 30 ngspice runs, about 20 s on 4 cores) | `sizing/gmid/<kit>.csv` |
| pseudo-resistor r against the voltage across it, tt, ss and ff at -40, 27 and 85 C | `python3 sizing/pseudo_res/run.py` (58 runs, about 50 s) | `sizing/pseudo_res/pseudo_res.csv` |
| widths, I3/I1 and every budget at every corner, and the QFG bias elements (below) | `python3 sizing/ota.py` | `sizing/sizes/<kit>.toml`, `sizing/sizes/budgets.md` |

The tables were checked by hand at one point (`sizing/gmid/README.md`). For the sky130A nfet_01v8_lvt at L = 1 um, tt, 27 C and VDS = 0.2 V, the slope of ID from VGS = 0 to 0.1 V gives n = 1.31, so 1/(n UT) is 29.6 /V, and the table's gm/ID at VGS = 0 is 29.6 /V. In strong inversion (VGS = 0.8 V, VDS = 0.4 V) 2/(VGS - VT) is 6.54 /V against 5.99 /V in the table.

`sizing/plan.toml` holds the inputs: the budgets' limits, the corners of the locked limits, the currents, the capacitors as drawn, and for each role its length, its inversion level as the gm/ID target at tt and 27 C, and its unit width. `sizing/gmid/README.md` and `sizing/pseudo_res/results.md` describe the two sweeps and their own hand checks.

## How the code sizes

- Each role's width is its current over the current density at its gm/ID target (tt, 27 C), rounded to whole units of the drawn unit. Pairs drawn as ABBA over BAAB rows take their units in steps of four.
- M1 takes the first of its gm/ID steps (20 to 24) at which the VB1 replica (an M1 diode copy on a tail copy at 0.1 V, case S4) leaves 0.1 V for the pMOS mirror that feeds it, at ss_cold, sf_cold and fs_cold.
- M9 takes the first of its gm/ID steps at which its gate node, VDD less VSG9, keeps 0.1 V above VSS at every corner for the DC loop's sink there (on sky130A gm/ID 18, 480/1 um; the first cut's 64/1 um left VB9P at 0.036 V at sf_cold).
- At every other corner a device of that width is read back at its current density, which gives VGS, gm, gds and the gate capacitance. Below the swept range (the leaky sky130A pMOS at 0.35 um in ff at 85 C) the code holds gm/ID and lowers VGS by 1/(gm/ID) a neper of current. A device away from its role's VDS is read between the tables' steps of 0.1, 0.2 and 0.4 V (gm/gds in log, the rest linearly) and held at the first or last step outside them.
- The kit's topology (`[kits.<kit>.topology]` in the plan, revision R2) may give:
  - `load = "tracking"`: M5 takes M3's unit, length and current density, so that gm3/gm5 is a ratio of counts at every corner;
  - `cascode_n` and `cascode_p`: a cascode above M7 (roles mc7) and below M9 (mc9), whose gate sits on a diode of the cascode's kind (dc7, dc9) fed by `feed_units` units of bias_p or bias_n (0.75 uA each) at `k` times the cascode's current over W/L, with the diode's length `diode_l`. The device under the cascode keeps the difference of the diode's and the cascode's gate-source voltages, which follows the corner.
  A kit may also give its own capacitors (`[kits.<kit>.capacitors]`).
- I3/I1 is the largest step from 0.3 to 0.85 that keeps the first-stage ratio at or below 0.7 at every corner, its 3 sigma value below 1 at -40 C and I5 at or above 0.15 I1.
- The first stage is read with each device at its own drain-source: M5 a diode at its VSG, M3 beside it on VO1, M1 from VO1 down to the tail at 0.1 V. I5 = I1 - I3 (the schematic has no floor current under M5; the first cut's code took 1 uA of M11/M12 there). The ratio is (alpha3 gm3 + a gm1)/(gm5 + gds5 + gds3 + gds1), with a = C_F1/C_T and alpha3 = C_F3/(C_F3 + Cgg3), which is what loop_dm's fs_loop reads.
- Its 3 sigma value scales the ratio by I5/(I5 - 3 sigma_I5), where sigma_I5 combines the tail mirror's error on I1 and the pMOS mirror's on I3, each (gm/ID) A_VT/sqrt(WL) times the square root of 2.
- The gain is A1 A2 with A1 = (C_G/C_T) gm1/((gm5 + gds5 + gds3 + gds1)(1 - ratio)) and A2 = (alpha9 gm9 + alpha7 gm7)/g_out. Each output device counts by the coupling of its gate, alpha7 = C_G5/(C_G5 + Cgg7) and alpha9 = C_G9/(C_G9 + Cgg9), because both gates are quasi-floating (revision R4). g_out is gds7 + gds9, and under a cascode of gm_c and gds_c each device's gds becomes gds gds_c/(gds + gds_c + gm_c), the body effect left out. The capacitors are the plan's, which `tests/test_sizes_drawn.py` holds to the drawn ones within 1 %.
- The gain at 1 kHz, where the rows read it, also takes each floating gate's coupling through the high-pass of its element, j f/fc/(1 + j f/fc), with fc from the element that the code picks for that gate (QFG bias elements, below): FG1 for the input and C_F1, FG3 for C_F3, FG7 and FG9 for the output stage.
- The unity-gain frequency is where (C_G/C_T) gm1/(2 pi f C_C) times A2/(1 + A2) of the output stage into 2 pF falls to one.
- The offset estimate refers the floating-gate offset of M1, M5 and M3 (A_VT of the architecture) to the input by C_T/C_G. The DC output offset is 3 sigma of it times the DC gain from the floating gates, where the QFG couplings are open and M7/M8 are diode-returned.
- The MIM area is read from the pin views of `cap_input` and `cap_output`.
- The QFG corner is 1/(2 pi r C_T) with the least r at 0 V over the sections at that temperature, from the extracted pseudo-resistor.
- A device leaves triode at max(4 UT, 2/(gm/ID)) of drain-source at its corner, which the saturation budgets below read.

## Sizes

From `python3 sizing/ota.py` (`sizing/sizes/<kit>.toml`), for the topology of revision R2 (`doc/ota_schematic.md`, The gain topology of revision R2). The drawn block is still the first cut's: the input, cross, load and bulk-driven pairs follow the sizes and the mirrors their unit, which `tests/test_sizes_drawn.py` holds, except the first-stage cells that R2 changes (M3 and M5 on sky130A, M5 on ihp-sg13g2), the larger C_G5/C_G9 and the ihp-sg13g2 element of FG3, which stand there as listed misses until the next step draws them. The new cells of the cascodes (casc_n, casc_p) and their diodes (diode_vc7, diode_vc9) are drawn and follow the sizes, which the same tests hold, but are not in the block yet.

| role | sky130A W/L (um) | units | ihp-sg13g2 W/L (um) | units | I (uA) |
|---|---|---|---|---|---|
| M1/M2 | 48/1 | 24 | 8/1 | 4 | 6 |
| M3/M4 | 64/0.5 | 16 | 16/1 | 4 | 2.7 |
| M5/M6 | 80/0.5 | 20 | 16/1 | 4 | 3.3 |
| M7/M8 | 60/2 | 15 | 44/4 | 11 | 12 |
| nMOS cascode | 32/1 | 8 | 16/1 | 4 | 12 |
| its diode (VC7) | 0.73/4, k = 11 | 1 | 0.33/4, k = 12 | 1 | 0.75 |
| M9/M10 | 480/1 | 120 | 45/2 | 9 | 12 |
| pMOS cascode | 288/0.5 | 72 | 64/1 | 16 | 12 |
| its diode (VC9) | 12/2, k = 6 | 1 | 0.8/2, k = 10 | 1 | 0.75 |
| tail mirror | 10/2 | 5 | 8/2 | 4 | 12 |
| pMOS mirror | 18/2 | 9 | 6/2 | 3 | I3 |
| bulk-driven pair | 16/1 | 8 | 8/1 | 4 | 1.5 |

I3/I1 is 0.45 on both kits (0.5 and 0.55 as drawn). C_G5/C_G6 are 900 fF and C_G9/C_G10 1200 fF on both kits (300 and 600 fF as drawn). On ihp-sg13g2 M5 takes M3's four units at 3.3 uA against M3's 2.7 uA, because the pair's step of four rounds the count; it tracks within that ratio.

## Budgets

From `python3 sizing/ota.py` (`sizing/sizes/budgets.md`), at the corner that decides each.

| budget | limit | sky130A | where | ihp-sg13g2 | where |
|---|---|---|---|---|---|
| first-stage ratio (O5) | at most 0.7 | 0.666 | ss_cold | 0.684 | ff_cold |
| ratio at 3 sigma of mirror mismatch, -40 C (L2) | below 1 | 0.788 | ff_cold | 0.756 | ff_cold |
| I5/I1 | at least 0.15 | 0.55 | tt | 0.55 | tt |
| VSG5 + 0.2 V (B1) | at most VDD | **5 mV over** | sf_cold | 92 mV spare | ss_cold |
| M1 drain-source with the tail at 0.1 V (B1) | at least 0.12 V | **0.095 V** | sf_cold | 0.193 V | ss_cold |
| feed of the VB1 replica (S4) | at least 0.1 V | 0.114 V | fs_cold | 0.270 V | ss_cold |
| gain, least corner (B2) | at least 58 dB | **52.1 dB** | ff_hot | 64.0 dB | ss_hot |
| gain at 1 kHz with the elements, least corner | at least 58 dB | **52.0 dB** | ff_hot | **49.2 dB** | ss_cold |
| M5's VSG over its saturation | at least 0 | **-69 mV** | ff_hot | 170 mV | ff_hot |
| room of M9's gate node | at least 0.1 V | 0.126 V | sf_cold | 0.250 V | ss_cold |
| output range below VCM | at least 0.05 V | 0.113 V | ss_hot | 0.074 V | ss_hot |
| output range above VCM | at least 0.05 V | 0.073 V | ss_hot | 0.069 V | ss_hot |
| M7's drain-source over its saturation | at least 0 | 5 mV | fs_cold | 16 mV | ss_cold |
| pMOS feed of the VC7 diode | at least 0.1 V | **0.073 V** | fs_cold | 0.263 V | ss_cold |
| M9's drain-source over its saturation | at least 0 | 52 mV | sf_cold | 13 mV | ff_cold |
| nMOS sink of the VC9 diode | at least 0.1 V | **0.033 V** | sf_cold | 0.162 V | ss_cold |
| input offset sigma estimate (B4) | at most 3 mV | 1.50 mV | tt | 1.31 mV | tt |
| DC output offset at 3 sigma (O1) | at most 0.2 V | 6.3 mV | ss_cold | 4.7 mV | ff_hot |
| MIM area (B5) | at most 7,600 um2 | **26,155 um2** | drawn | **28,219 um2** | drawn |
| QFG corner at 27 C | below 1 Hz | 0.22 Hz | ff | 0.075 Hz | ff |

- The B1 headroom is checked at ss_cold, sf_cold and fs_cold. The skewed sections are named the other way round on the two kits (sky130A `sf` is a slow pMOS, ihp-sg13g2 `mos_sf` a fast one), so fs_cold is the slow-pMOS corner on ihp-sg13g2.
- The gain limit is 58 dB at every corner, the row's 55 dB and 3 dB for the layout and the DC loop (revision R2). On sky130A it misses at ff_hot, where M5 leaves saturation (-69 mV); at L = 0.5 um no current density of this kit's pMOS keeps both M5's saturation at ff_hot and B1 at sf_cold, which misses by 5 mV. The headroom of the cascodes' diodes misses at the cold corners (VC7's feed at fs_cold, VC9's sink at sf_cold), where the pMOS needs 0.6 V and more (F7). On ihp-sg13g2 every headroom budget is met and the gain reads 64.0 dB at its least corner without the elements, but at 1 kHz with the elements' corners it falls to 49.2 dB: the elements of FG3, FG7 and FG9 there have corners of 0.8 to 3.5 kHz (F5).
- Against loop_dm on the trial schematics at tt on sky130A the code's gain agrees within 0.1 dB for the cascoded stage with the diode load, and reads 1.8 dB low for the chosen topology, whose tail mirror copies 11.2 uA for 12 in the trial; at ff_hot M5 and M3 are out of saturation and the code does not follow them (`doc/ota_schematic.md`, The sizing code against the trials).
- The DC output offset assumes the diode return of M7/M8. Case S1 of the second review found that this return fights the CMFB on sky130A, and the servo that replaces it will set its own DC gain.
- The area is the two drawn arrays (`doc/capacitors.md`). Revision R2's larger C_G5/C_G9 add 48 units on each kit, which the drawn arrays do not hold yet, except C_G9/C_G10 on sky130A. There revision R5 drew them at 1200 fF and added C_X (500 fF), which took the area from 20,459 to 26,155 um2.

Other figures of the same run:

| figure | sky130A | ihp-sg13g2 |
|---|---|---|
| gain at tt | 57.5 dB | 64.2 dB |
| gain at ff_hot | 52.1 dB | 67.5 dB |
| first-stage ratio at tt / ff_hot | 0.641 / 0.469 | 0.684 / 0.680 |
| unity-gain frequency at tt | 7.5 MHz | 7.0 MHz |
| C_G/C_T of M1, tt | 0.758 | 0.873 |
| QFG corner at 85 C, ff | 15.5 Hz | 1.65 Hz |
| output-stage corner at 85 C with 1 + gm7/gds (S3), ff | 401 Hz | 35 Hz |
| DC loop's gain at tt (both modes) | 56.4 dB | 61.4 dB |

## QFG bias elements

Revision R1 holds every floating gate by an element of N units in series from its bias end VB to the gate, with every gate of the element on a node VG that a replica sets. The replica is k diode-connected units of the same kind on VB, and it carries a reference current I_PR from a chain of mirrors that starts from a copy of IBIAS. In weak inversion the element then conducts about I_PR/(N k UT) at zero volts across it. The pMOS kind has its source and well on VB and a current sink on VG, and serves bias ends high enough for that sink. The nMOS kind has its source on VB and its body on VSS, with a current source from VDD on VG, and serves low bias ends.

| step | command | output |
|---|---|---|
| element, mirror stage and QFG gate current, unit devices at the tt, ss and ff sections at -40, 27 and 85 C and at sf and fs at -40 C | `python3 sizing/bias_element/run.py` (about 9 minutes on five workers) | `sizing/bias_element/{elements,mirrors,gates}.csv`, described in `sizing/bias_element/results.md` |
| gmbs of the DC loop's bulk-driven unit at every corner | `python3 sizing/dc_loop/run.py` (14 runs, about 15 s) | `sizing/dc_loop/eta.csv` |
| kind, unit length, N, k and chain output of every floating gate, with every budget at every corner | `python3 sizing/ota.py` (through `sizing/elements.py`) | `sizing/sizes/<kit>.toml`, section QFG bias elements of `sizing/sizes/budgets.md` |
| the cells of the elements and the chain, each series device in stacks | `python3 cells/make_bias_cells.py` | `cells/<kit>/pr_m1`, `pr_m3`, `pr_m7`, `pr_m9`, `pr_ref_n`, `pr_ref_p` |

The cells pr_m1, pr_m3 and pr_m7 hold the pairs of gates FG1/FG2, FG3/FG4 and FG7/FG8 with one replica each. M9 and M10 sit on bias ends of their own (VB9P, VB9N), so pr_m9 holds one gate and its replica, and the OTA places it twice. pr_ref_n and pr_ref_p are the two halves of the chain. A cell of the nMOS kind has a VSS port for its body, so where the kinds differ between the kits the block description gives the instance once for each kit.

### How the code picks

- For every floating gate it reads from the block description the capacitors on the gate and the QFG device whose gate it is. C_T is their sum, with the device's gate capacitance at its current density from the gm/ID tables.
- The bias end at each corner follows the device's own density: VB1 = VGS1 + 0.1 V (the tail copy), VB3 = VDD - VSG3, VB7 = VGS7 and VB9 = VDD - VSG9.
- The chain is fixed for each kit in `sizing/plan.toml`, all of 10 um units, from 0.75 uA into an nMOS diode of 16 units (stage A). The replicas of the pMOS kind hang on the last nMOS stage and those of the nMOS kind on the last pMOS stage, each through an output of 2 or 4 units in series. Each stage's current at each corner comes from the mirror table, so the chain's leakage at 85 C and the excess share of a sky130A stack are counted.

| kit | stage B (pMOS) | stage C (nMOS) | stage D (pMOS) |
|---|---|---|---|
| sky130A | diode of 8, fed by 8 in series, 0.70 nA a unit | diode of 8, fed by 8 in series, 13 pA | diode of 2, fed by 2 in series, 3.5 pA |
| ihp-sg13g2 | diode of 2, fed by 8 in series, 5.8 nA | diode of 2, fed by 2 in series, 1.45 nA | none |

- The candidates are every kind that the plan allows the gate (both, unless it names them), unit length (10 or 20 um), N (2, 4 or 8), k (1, 2, 4 or 8) and chain output (2 or 4 units), whose I_PR at tt lies between 1e-14 A and the element table's 3e-9 A. For each, at every corner, the element table gives the replica's gate and the element's G and offset current at I_PR/k, the gate table gives the QFG device's gate current at its VGS, and the code judges:

| budget | limit |
|---|---|
| C_T/G at every -40 C corner | at most 1 s |
| shift of the gate, (\|gate current\| + \|offset current\|)/G, at every corner | at most 7 mV |
| high-pass corner G/(2 pi C_T) at ff_hot | at most 100 Hz |
| room of the sink (pMOS kind, VG above VSS) or source (nMOS kind, VDD above VG) | at least 0.08 V |
| crossover of the DC loop in both modes, gates that the loop drives, every corner | at most 30 Hz |

- The shift's bound is 7 mV so that the gate sits within 10 mV in the OTA. A pick of 9.6 mV held FG3 11.0 mV off VB3 at ff_hot on ihp-sg13g2 (`sizing/floating_gates/run.py`, not committed).
- Of the candidates that meet every budget, it takes the least gate length of element, replica and chain output among those with a corner at tt below the thesis's 1 Hz (below it a lower corner buys nothing), or else among those within 5 % of the lowest corner.
- Where none meets every budget, it first compares the budgets that hold the gate, its shift and its replica's room, then the others, each time worst miss first. Shortfalls within 10 % of each other count as alike, and the next worst decides. Of candidates that miss alike, the lowest corner at tt wins. Holding comes first because a gate far off its bias end leaves the OTA without its operating point, where a high corner or a fast DC loop costs gain at low frequencies. Without the 10 % the picks followed differences of a few mV in the replica's room at sf_cold, which every pMOS candidate lacks alike.
- The two currents of the shift are added as magnitudes, which is the worst case whatever their signs.
- A candidate that the tables cannot judge at some corner is counted and printed, not chosen.
- Outputs stop at 4 units in series and stage outputs at 8. When these bounds were set each unit in series added a routing track to the chain's array, and with 16 units the sky130A arrays grew so tall that Magic's LU.2 and LU.3 (diffusion within 15 um of the tap ring) failed on pr_ref_n and pr_ref_p. The units in series now stand in stacks, whose inner nets take no track (README.md, paragraph on `series`); longer outputs have not been tried since.
- The report ends with the least conductance of the picked elements at any corner, which the benches' gmin must stay a hundred times below (`tests/test_benches.py` holds it).

### Picks

From `python3 sizing/ota.py` (`sizing/sizes/budgets.md`).

| kit | gate | element | I_PR at tt | C_T at tt | corner at tt | budgets missed (worst value, corner) |
|---|---|---|---|---|---|---|
| sky130A | FG1 | pMOS, 10 um, N = 4, k = 8 | 3.56 pA | 1324 fF | 0.65 Hz | none |
| sky130A | FG3 | pMOS, 20 um, N = 8, k = 8 | 3.56 pA | 287 fF | 1.36 Hz | headroom -0.338 V (sf_cold) |
| sky130A | FG7 | pMOS, 10 um, N = 8, k = 8 | 3.56 pA | 464 fF | 0.92 Hz | none |
| sky130A | FG9 | pMOS, 20 um, N = 8, k = 8 | 3.55 pA | 798 fF | 0.49 Hz | headroom -0.376 V (sf_cold), DC loop crossover 11.8 kHz (ff_hot) |
| ihp-sg13g2 | FG1 | pMOS, 10 um, N = 8, k = 1 | 180 pA | 1150 fF | 120 Hz | ff_hot corner 237 Hz |
| ihp-sg13g2 | FG3 | nMOS, 20 um, N = 2, k = 8 | 722 pA | 297 fF | 877 Hz | ff_hot corner 1,397 Hz |
| ihp-sg13g2 | FG7 | nMOS, 10 um, N = 2, k = 2 | 1.45 nA | 916 fF | 2.15 kHz | ff_hot corner 2,860 Hz |
| ihp-sg13g2 | FG9 | nMOS, 20 um, N = 2, k = 1 | 1.44 nA | 1235 fF | 2.90 kHz | ff_hot corner 2,702 Hz, DC loop crossover 5.8 MHz (ff_cold) |

- On sky130A the plan allows FG3 and FG9 the pMOS kind alone. Their bias ends fall to 0.06 and 0.03 V at sf_cold, because the pMOS diodes need 0.7 V there (F7), so no pMOS replica has room at the cold end. Left free, the code took the nMOS kind for both. In the OTA the nMOS kind's drain junction leaked into the substrate at 85 C and held FG3 20 mV below VB3 at ss_hot, and for FG9 the code's own figures put the DC loop's crossover at tt at 730 Hz with the nMOS kind against 50 Hz with the pMOS one. This kit's gates draw no current at -40 C, so a pMOS element without room still holds its gate, at a far lower conductance (`doc/ota_schematic.md`, The floating gates).
- The DC loop crosses above 30 Hz with any element whose G holds the other budgets, because at ff and 85 C the units leak at zero VSG more than I_PR asks. With the cascodes of revision R2 its gain at tt is 56.4 dB on sky130A and 61.4 dB on ihp-sg13g2 (40 dB for the first cut), so the crossover moves up by the same factor (V2): 11.8 kHz at ff_hot on sky130A, against 10.5 kHz from loop_cm on a trial of the same output stage. On ihp-sg13g2 the code's one-pole figure (5.8 MHz) lies above the loop's other poles, and loop_cm on the trial reads about 120 kHz. Revision R3 and V1 ask a loop of lower transconductance, which the next steps size.
- On ihp-sg13g2 the gate current of the thin-oxide QFG devices (2.2 pA/um2 for the nMOS at \|VGS\| = 0.5 V, tt, 27 C, five to six times more at ff, 85 C, up to 140 pA out of M9's gates in the OTA) asks conductances near 1e-8 S at ff_hot. The chain therefore ends at nanoamperes on this kit, and every gate meets its shift, at most 6.8 mV (FG9 at ff_hot), and its replica's room. Their corners at ff_hot then run from 237 Hz to 2.9 kHz (FG3 takes L = 20 um now that I3 is 2.7 uA; the drawn pr_m3 has 10 um units for the drawn 3.3 uA), and the DC loop crosses at hundreds of kHz. The least C_T at which the shift and a 100 Hz corner could both hold, if G stayed the same at every corner, is 1.5 pF for FG1 (1.15 drawn), 4.3 pF for FG3 (0.30), 22.5 pF for FG7 (0.92) and 32.4 pF for FG9 (1.24) (F5).
- The first picks on ihp-sg13g2 hung every replica on a stage of 11 pA and left the gates 35 to 510 mV off their bias ends in the OTA, with the outputs near ground at five corners.

### The drawn elements against the hand figure and the sizing code

`sizing/bias_element/characterisation.md` runs the extracted netlists of the twelve cells (R and r against V at tt, ss and ff at -40, 27 and 85 C with the replica fed by I_PR at tt, and the joined chain at the seven corners of the locked limits). At tt, 27 C:

| kit | kind | cell | r at 0 V over N k UT/I_PR | 1/r over the sizing code's G |
|---|---|---|---|---|
| sky130A | pMOS | pr_m1 | 0.843 | within 0.950 to 1.027 on every cell of both kits |
| sky130A | nMOS | pr_m3 | 0.989 | |
| ihp-sg13g2 | pMOS | pr_m1 | 1.003 | |

- The hand figure holds within 25 % on both kinds. The sky130A pMOS kind reads 16 % low because each replica unit carries 0.44 pA, below the band where a unit follows I/UT, so the units' own leakage at VSG = 0 adds conductance. No nMOS element is drawn on ihp-sg13g2, where the code picked the pMOS kind for every gate.
- The chain's outputs read 0.98 to 1.10 of the sizing code's I_PR at every corner, with each output held 0.3 V from its rail.
- On ihp-sg13g2 a floating gate loaded by its element alone rests 0 to 6.3 mV below VB, against 75 to 175 mV above it with the old pseudo-resistor and its gate on VDD. The QFG device's own gate current is not in these runs; with it the shift is the sizing code's, tens of mV to volts (Picks, above).

### The DC loop against loop_cm

The loop gain at DC is the pair's gmbs into the node VB9P, the node's resistance (the outputs of cm_n and rep_m9) and M9 against the output conductance. gmbs comes from `sizing/dc_loop/eta.csv` (0.271 gm at tt on sky130A, the 0.27 of the earlier hand estimate). A first cut took gmbs = (n - 1) gm with n from the weak-inversion plateau of the gm/ID table, which gave 0.43 and put the loop 3.7 dB high, so the code now reads the model's own gmbs. Against `loop_cm` on the sky130A schematic (`signoff run ... --only spec` of the last stop, `doc/ota_schematic.md`):

| corner | sizing code (dB) | loop_cm (dB) |
|---|---|---|
| tt | 40.3 | 40.8 |
| ss_hot | 40.7 | 41.1 |
| ff_hot | 36.1 | 34.5 |

The gain agrees within 0.5 dB at tt and ss_hot, so a factor of 2 in it would show. With today's pole on FG9 (1.42e-14 S on 0.80 pF, the hand estimate of `doc/ota_schematic.md`) the code gives a crossover of 0.29 Hz at tt against 0.485 Hz from loop_cm, 0.6 times, as the one-pole hand estimate there (0.74 times); the rest of the loop's phase and poles is not in the code. At ff_hot the schematic's operating point is not the sizing code's (M5 leaks there, `doc/ota_schematic.md`), which we take to be the cause of the 1.6 dB; that was not checked.

## The output's DC control of revision R5 (sky130A)

On sky130A the outputs are held at DC by two loops (`blocks/qfg_ota/qfg_ota.toml`). A slow differential servo acts through the elements of FG9/FG10, and a fast common-mode loop acts through C_X onto FG11, the shared gate of MC7/MC8. `sizing/elements.py` gives the servo's differential gain and crossover, which judge the element of FG9. `sizing/loops.py` gives the other figures below at every corner, in the section "The output's DC control" of `sizing/sizes/budgets.md` (`python3 sizing/ota.py`). Today's stage is the drawn out_n and out_p. The cascoded stage takes the same figures with the output resistance raised by the sizing code's cascodes (review V2).

| figure | how the code reads it |
|---|---|
| servo, differential gain at DC | gm of a sensing half, copied twice into VB9P, over VB9P's conductance (a diode of servo_dm, the copy E and the sink P), times gm9 over the outputs' conductance |
| servo, common-mode gain at DC | on a fixed tail the halves move by gm/2 and the reference half by -gm, so VB9P takes 2 gm from E, the sinks and the feed of VM, over E, P and half of M (the diodes of servo_dm carry M's current whatever the common mode) |
| fast loop, gain | 16 gmbs of a cm_pair unit (`sizing/dc_loop/eta.csv`) into VCMC's diode H and the copies on it, times C_X/(C_X + Cgg of MC7 and MC8), times gm of MC over the outputs' conductance |
| fast loop, crossover | that gain times one pole at the outputs, with 2 pF and C_C |
| first stage's common-mode path | the outputs fed back to the inputs, C_G/C_T onto FG1/FG2, gm1/(1 + 2 gm1/g_tail) for each half, VO1's load gm5 + alpha3 gm3 and its conductances, C_F1 back onto FG1, the output drive through C_G5 and C_G9 into g_out and 3.6 pF, at 1 kHz with the elements' corners |
| headroom | each branch's \|VDS\| from the devices' VGS at their nominal currents, less its saturation (`saturation` in `sizing/budget.py`), at ss_cold, sf_cold and fs_cold |
| servo offset | A_VT of the plan for the pair, each side's load and copy, sink and diode of servo_dm, referred to the input by 2 gm of a half, and the output stage's current errors over g_out and the servo's gain |
| area | units times W L from the descriptions, and the outline of each cell's pin view |

The drawn area is the boundary box of the drawing. For the fourteen cells of the table in `budgets.md` we built the GDS again (`python3 -m baytiler build`) and read its box with KLayout's Python module, and each agreed with its pin view to the last digit.

### Against the schematic

The schematic's figures are those of trial runs with ngspice on the committed sky130A view at each corner, which this step was handed and did not repeat: the servo's own loop with the inputs on VCM, the output common mode at the operating point in unity gain, the offset over 40 mismatch samples at tt, and the first stage's common-mode path (outputs fed back to the inputs, SNP and SNN held) on the schematic before revision R5. The operating points quoted below are ours, from a copy of the op deck of `sizing/floating_gates/run.py` that prints each device's gm, gds and gmbs (run by hand at tt, ss_cold, sf_cold, fs_cold and ff_hot, not committed).

| corner | servo gain, code (dB) | schematic (dB) | code over schematic | crossover, code (Hz) | schematic (Hz) | code over schematic |
|---|---|---|---|---|---|---|
| tt | 25.6 | 28.8 | 0.69 | 67.7 | 72 | 0.94 |
| ss_cold | 27.1 | 25.2 | 1.24 | 97.2 | 39 | 2.49 |
| ss_hot | 24.8 | 27.9 | 0.70 | 38.8 | 82 | 0.47 |
| ff_hot | 24.4 | 29.7 | 0.54 | 39.4 | 153 | 0.26 |
| ff_cold | 26.7 | 30.2 | 0.67 | 98.9 | 124 | 0.80 |
| sf_cold | 26.9 | 20.7 | 2.04 | 107 | 22 | 4.86 |
| fs_cold | 26.8 | 28.7 | 0.80 | 88.3 | 77 | 1.15 |

- At tt the code's gain is 3.2 dB low. With the operating point's own values the same formula gives 28.9 dB, so the formula holds. The code reads the sink P at 0.1 V (0.26 uS against 0.08 uS at its 0.316 V), the diodes of servo_dm at 187.5 nA (152 nA in the circuit, where the tail T gives 0.172 uA and the feed M has 0.137 V), and the output stage's conductance at 6.0 uS against 4.9 uS.
- At the cold corners the circuit leaves the code's operating point. At ss_cold and fs_cold the servo's tail has no room (ST at 0.024 V), so T carries about half its current and the pair's gm falls with it. At sf_cold VB9P sits at 0.041 V and the sink P is in triode. The code's headroom budgets below find both.
- The crossover's pole is the element of FG9 from the element table. The code does not follow the schematic's crossover at the hot corners and at ss_cold and sf_cold. We have not resolved whether the element's conductance in the OTA or the loop's other poles cause it.

The first stage's common-mode path at 1 kHz, real part (negative: the positive-feedback sign):

| corner | code, tail at 0.1 V | code, tail at 0.2 V | schematic before R5 | tail's drain in the op run (V) |
|---|---|---|---|---|
| tt | -3.07 | -0.56 | -0.55 | 0.168 |
| ss_cold | -2.22 | -0.53 | -0.97 | 0.122 |
| sf_cold | -2.05 | -0.52 | -1.51 | 0.098 |
| ff_hot | -3.37 | -0.50 | -0.28 | 0.198 |

- The path follows the tail's conductance, which the tables give at 24 uS at 0.1 V and 4.1 uS at 0.2 V for B of bias_n at tt. The plan puts the tail at vtail_min_v (0.1 V), where the code reads -3.07 at tt, 5.6 times the schematic's. The drawn replica of VB1 stands on tail_res and puts the tail at 0.168 V at tt, where the op run reads 4.4 uS. At 0.2 V the code reads -0.56, within 2 % of -0.55.
- With the op run's small-signal values at tt (M1's body effect included) the formula gives -0.66, 19 % over the schematic. The stage before R5 (M7 of 16/2 um at 12 uA, C_G9 of 600 fF) drives the outputs 1.5 % more than today's, by the same values scaled by hand to its sizes, so the comparison holds to that.
- The corners follow the tail's drain voltage. At sf_cold the tail sits at 0.098 V and the code at 0.1 V reads -2.05 against -1.51 (36 % over). M1's body effect, which the tables do not carry, takes about 15 % off the path at tt.
- On the cascoded stage the path reads -7.7 to -17.8 with the tail at 0.1 V. The plan bounds neither.

The servo's offset at tt is 3.91 mV by the code against 2.91 mV sigma from the 40 samples of the sign-off run on commit 8ca4995, 34 % over (2.4 mV in a trial before it). The output stage's term (3.04 mV) divides by the code's servo gain, 0.69 times the circuit's. With the op run's small-signal values at tt the same terms add to 3.29 mV, still 37 % over. We have not checked the plan's A_VT (the architecture's) against the kit's mismatch models, and 40 samples leave the sigma itself about 11 % uncertain.

The output common mode sits 4.8 mV above VCM at tt. The code gives no figure for it. In the op run at tt the pair's sensing units carry 11.5 nA and its reference units 9.97 nA, which at the pair's gm/ID of 30 /V is 4.7 mV between their gates. The common mode is therefore where the servo's reference half balances its copies (the feed M of VM at 0.137 V copies short of four), and the servo's common-mode gain (47 dB at tt) holds it there.

The nodes of the headroom figures against the op runs (V):

| corner | ST, code / op | VB9P | VM | SC | XA | VCMC | XRP |
|---|---|---|---|---|---|---|---|
| ss_cold | -0.008 / 0.024 | 0.087 / 0.080 | 0.642 / 0.631 | 0.650 / 0.626 | 0.479 / 0.446 | 0.553 / 0.486 | 0.127 / 0.134 |
| sf_cold | 0.048 / 0.050 | 0.031 / 0.041 | 0.641 / 0.669 | 0.690 / 0.647 | 0.418 / 0.382 | 0.492 / 0.421 | 0.070 / 0.100 |
| fs_cold | -0.016 / 0.023 | 0.336 / 0.303 | 0.650 / 0.624 | 0.474 / 0.514 | 0.488 / 0.465 | 0.562 / 0.521 | 0.379 / 0.340 |

- The code puts every node within 71 mV of the op run. Where it reads ST below VSS, the circuit's tail collapses to about 0.02 V and the pair runs on half its current.
- VCMC reads high at the cold corners. The fast loop holds no DC (C_X), so H takes whatever the pair's copies leave of bias_p's 1.5 uA: 0.40 uA at ss_cold, 0.28 uA at sf_cold and 0.86 uA at fs_cold in the op runs. The code's fast loop gain, which reads H at 1.5 uA, is then low at those corners.

The fast loop's gain is 0.4 to 5.8 dB on today's stage and 17.1 to 21.5 dB on the cascoded one, with one-pole crossovers of 265 to 611 kHz. No bench has read it yet. The servo's common-mode loop (45 to 49 dB on today's stage) crosses near 0.4 to 1.4 kHz through FG9's element pole, far above the servo's differential crossover.

### Budgets of the two loops

| budget | limit | sky130A | where |
|---|---|---|---|
| servo pair's tail T over its saturation | at least 0 | **-0.114 V** | fs_cold |
| servo sink P at VB9P over its saturation | at least 0 | **-0.049 V** | sf_cold |
| fast loop's tail C (bias_p) over its saturation | at least 0 | **-0.060 V** | sf_cold |
| cm_pair's half A, drain, over its saturation | at least 0 | **-0.194 V** | fs_cold |
| cm_pair's reference C, drain, over its saturation | at least 0 | **-0.194 V** | fs_cold |
| cm_n copy G into XRP over its saturation | at least 0 | **-0.010 V** | sf_cold |
| the eight other branches | at least 0 | 0.015 V and more | |
| servo offset sigma estimate, input-referred | at most 3 mV | **3.91 mV** | tt |

The element code still reads the bias end of FG7 and FG11 at the role's whole 12 uA on the devices of that gate alone (M7's 12 um, MC7's and MC8's 8 um), which carry 9 uA and 6 uA in out_n. It puts VB7 at 0.582 V for FG7 and 0.615 V for FG11 at tt, against 0.545 V in the op run, so the replica's room of these pMOS elements reads high by that much. It is left for the next step, because a change moves the picks and the drawn elements.

The floating gates on the committed view (`python3 sizing/floating_gates/run.py sky130A`, `sizing/floating_gates/results.md`) sit within 0.1 mV of their bias ends at every corner, FG11 on VB7 included, except FG3/FG4 (-6.2 mV at ss_hot, -5.7 mV at ff_hot) and FG9/FG10 (-27 mV at ss_hot, -21 mV at ff_hot). The sizing code's shifts there are 6.5 and 6.1 mV for FG3 and 37.8 and 35.5 mV for FG9, which the servo takes up within its 50 mV. The run's own limit of 10 mV holds for every gate but FG9/FG10.

## The floating gate against a second simulation

`benches/qfg/fg_ac.sp` holds cap_input, the input pair and the pseudo-resistor pair from our schematic views at tt, with VB1 at 0.55 V, VDD at 0.76 V, 12 uA in the tail and the drains on sources. The inputs are driven in antiphase, so the pair's sources stand still as in the OTA. It reads C_G/C_T at 10 kHz and the frequency where the gain has fallen by 3 dB. `sizing/qfg.py` gives the same two figures by hand from the floating-gate equation, with M1's gate capacitance from the tables at its bias and r at 0 V of the extracted pseudo-resistor.

| kit | temp (C) | C_G/C_T, hand | C_G/C_T, bench | corner, hand (Hz) | corner, bench (Hz) | floating gate in the bench |
|---|---|---|---|---|---|---|
| sky130A | 27 | 0.7652 | 0.7635 | 0.0112 | 0.0109 | 0.550 V |
| sky130A | 85 | 0.7676 | 0.7662 | 1.45 | 1.43 | 0.550 V |
| ihp-sg13g2 | 27 | 0.8739 | 0.8754 | 0.0182 | 2.40 | -0.042 V |
| ihp-sg13g2 | 85 | 0.8743 | 0.8750 | 0.82 | 3.66 | 0.241 V |

- On sky130A both figures agree within 3 %, so a factor of 2 or a wrong unit count would show.
- On ihp-sg13g2 the attenuation agrees, but the corner does not. The input pair's gate current (0.88 pA a 2/1 um unit at tt and 27 C) flows into the floating gate, and the pseudo-resistor, near 1e12 ohm at rest, cannot carry it at a small voltage. The floating gate falls to -42 mV instead of resting on VB1, where the pseudo-resistor has turned on and r is far lower. The hand figure assumes the gate at rest and does not hold there. This is F5 of the review table and stands in `signoff/pending`.
- The bench on sky130A agrees with the extracted r because the netlister now writes each unit's drain and source diffusions. Without them the schematic view read r 6.8 times too low (F6).

## Not run

- The sf and fs sections for the pseudo-resistor, and the QFG bench at any section but tt.
- Any run of the whole OTA. The budgets are computed from unit devices, and loop_dm and the other benches will check them.
- The mirror branch counts and the replicas' own units are not sized by the code yet. The bias network is drawn with the OTA. The QFG bias elements and their chain are sized by the code (QFG bias elements, above).
- The element pick was not run against Monte Carlo samples of the chain or the element.
