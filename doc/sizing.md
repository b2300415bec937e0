# Sizing of the QFG OTA

The OTA is sized by code that reads simulated device data, so a change of kit or corner is a rerun. Three steps feed it.

| step | command | output |
|---|---|---|
| gm/ID tables of the unit devices, 5 process sections at -40, 27 and 85 C | `make gmid` (`sizing/gmid/run.py`, 30 ngspice runs, about 20 s on 4 cores) | `sizing/gmid/<kit>.csv` |
| pseudo-resistor r against the voltage across it, tt, ss and ff at -40, 27 and 85 C | `python3 sizing/pseudo_res/run.py` (58 runs, about 50 s) | `sizing/pseudo_res/pseudo_res.csv` |
| widths, I3/I1 and every budget at every corner | `python3 sizing/ota.py` | `sizing/sizes/<kit>.toml`, `sizing/sizes/budgets.md` |

The tables were checked by hand at one point (`sizing/gmid/README.md`). For the sky130A nfet_01v8_lvt at L = 1 um, tt, 27 C and VDS = 0.2 V, the slope of ID from VGS = 0 to 0.1 V gives n = 1.31, so 1/(n UT) is 29.6 /V, and the table's gm/ID at VGS = 0 is 29.6 /V. In strong inversion (VGS = 0.8 V, VDS = 0.4 V) 2/(VGS - VT) is 6.54 /V against 5.99 /V in the table.

`sizing/plan.toml` holds the inputs: the budgets' limits, the corners of the locked limits, the currents, the capacitors as drawn, and for each role its length, its inversion level as the gm/ID target at tt and 27 C, and its unit width. `sizing/gmid/README.md` and `sizing/pseudo_res/results.md` describe the two sweeps and their own hand checks.

## How the code sizes

- Each role's width is its current over the current density at its gm/ID target (tt, 27 C), rounded to whole units of the drawn unit. Pairs drawn as ABBA over BAAB rows take their units in steps of four.
- M1 takes the first of its gm/ID steps (20 to 24) at which the VB1 replica (an M1 diode copy on a tail copy at 0.1 V, case S4) leaves 0.1 V for the pMOS mirror that feeds it, at ss_cold, sf_cold and fs_cold.
- At every other corner a device of that width is read back at its current density, which gives VGS, gm, gds and the gate capacitance. Below the swept range (the leaky sky130A pMOS at 0.35 um in ff at 85 C) the code holds gm/ID and lowers VGS by 1/(gm/ID) a neper of current.
- I3/I1 is the largest step from 0.3 to 0.85 that keeps the first-stage ratio at or below 0.7 at every corner, its 3 sigma value below 1 at -40 C and I5 at or above 0.15 I1.
- The first-stage ratio is (alpha3 gm3 + a gm1)/gm5 with a = C_F1/C_T, alpha3 = C_F3/(C_F3 + Cgg3) and I5 = I1 - I3 + I11 at the floor of I11 (1 uA).
- Its 3 sigma value scales the ratio by I5/(I5 - 3 sigma_I5), where sigma_I5 combines the tail mirror's error on I1 and the pMOS mirror's on I3, each (gm/ID) A_VT/sqrt(WL) times the square root of 2.
- The gain at ff_hot is A1 A2 with A1 = (C_G/C_T) gm1/(gm5 (1 - ratio) + gds1 + gds3 + gds5) and A2 = (gm9 + alpha7 gm7)/(gds7 + gds9).
- The offset estimate refers the floating-gate offset of M1, M5 and M3 (A_VT of the architecture) to the input by C_T/C_G. The DC output offset is 3 sigma of it times the DC gain from the floating gates, where the QFG couplings are open and M7/M8 are diode-returned.
- The MIM area is read from the pin views of `cap_input` and `cap_output`.
- The QFG corner is 1/(2 pi r C_T) with the least r at 0 V over the sections at that temperature, from the extracted pseudo-resistor.

## Sizes

From `python3 sizing/ota.py` (`sizing/sizes/<kit>.toml`). The drawn input, cross, load and bulk-driven pairs follow them, and the mirrors their unit, which `tests/test_sizes_drawn.py` holds. On sky130A that took the input pair from 8/1 to 48/1 um, the cross pair from 16/1 to 32/1 um and the bulk-driven pair from 8/1 to 16/1 um a device.

| role | sky130A W/L (um) | units | ihp-sg13g2 W/L (um) | units | I (uA) |
|---|---|---|---|---|---|
| M1/M2 | 48/1 | 24 | 8/1 | 4 | 6 |
| M3/M4 | 32/1 | 8 | 16/1 | 4 | 3.0 and 3.3 |
| M5/M6 | 64/0.35 | 8 | 20/0.5 | 4 | 6 |
| M7/M8 | 16/2 | 4 | 24/4 | 6 | 12 |
| M9/M10 | 72/2 | 9 | 45/2 | 9 | 12 |
| tail mirror | 10/2 | 5 | 8/2 | 4 | 12 |
| pMOS mirror | 20/2 | 10 | 8/2 | 4 | I3 |
| M11/M12 | 2/2 | 1 | 2/2 | 1 | 2 at most |
| bulk-driven pair | 16/1 | 8 | 8/1 | 4 | 1.5 |

I3/I1 is 0.5 on sky130A and 0.55 on ihp-sg13g2.

## Budgets

From `python3 sizing/ota.py` (`sizing/sizes/budgets.md`), at the corner that decides each.

| budget | limit | sky130A | where | ihp-sg13g2 | where |
|---|---|---|---|---|---|
| first-stage ratio (O5) | at most 0.7 | 0.651 | sf_cold | 0.625 | ff_hot |
| ratio at 3 sigma of mirror mismatch, -40 C (L2) | below 1 | 0.751 | sf_cold | 0.652 | fs_cold |
| I5/I1 | at least 0.15 | 0.667 | tt | 0.617 | tt |
| VSG5 + 0.2 V (B1) | at most VDD | 40 mV spare | sf_cold | 102 mV spare | ss_cold |
| M1 drain-source with the tail at 0.1 V (B1) | at least 0.12 V | 0.140 V | sf_cold | 0.202 V | ss_cold |
| feed of the VB1 replica (S4) | at least 0.1 V | 0.110 V | fs_cold | 0.270 V | ss_cold |
| gain at ff_hot (B2) | at least 55 dB | **45.1 dB** | ff_hot | **41.5 dB** | ff_hot |
| input offset sigma estimate (B4) | at most 3 mV | 1.78 mV | tt | 1.41 mV | tt |
| DC output offset at 3 sigma (O1) | at most 0.2 V | 6.2 mV | sf_cold | 4.7 mV | ff_hot |
| MIM area (B5) | at most 7,600 um2 | **20,459 um2** | drawn | **28,219 um2** | drawn |
| QFG corner at 27 C | below 1 Hz | 0.22 Hz | ff | 0.075 Hz | ff |

- The B1 headroom is checked at ss_cold, sf_cold and fs_cold. The skewed sections are named the other way round on the two kits (sky130A `sf` is a slow pMOS, ihp-sg13g2 `mos_sf` a fast one), so fs_cold is the slow-pMOS corner on ihp-sg13g2.
- The gain budget is not met on either kit. At ff_hot A1 is 2.8 on sky130A and 2.5 on ihp-sg13g2, and A2 is 65 and 47 (with M1 at 16/1 on sky130A; at 48/1 the lower C_G/C_T takes 0.2 dB more). A1 is held down by the ratio bound, and A2 by the intrinsic gain of the devices (gm/gds of 80 to 85 at L = 2 um on sky130A, 40 for sg13_lv_nmos at L = 4 um). This is the first attempt; longer output devices and the ratio's margin are what is left.
- The DC output offset assumes the diode return of M7/M8. Case S1 of the second review found that this return fights the CMFB on sky130A, and the servo that replaces it will set its own DC gain.
- The area is the two drawn arrays (`doc/capacitors.md`).

Other figures of the same run:

| figure | sky130A | ihp-sg13g2 |
|---|---|---|
| gain at tt | 44.7 dB | 41.5 dB |
| C_G/C_T of M1, tt | 0.755 | 0.872 |
| QFG corner at 85 C, ff | 15.4 Hz | 1.65 Hz |
| output-stage corner at 85 C with 1 + gm7/gds (S3), ff | 2,021 Hz | 70 Hz |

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
- The mirror branch counts and the replicas' own units are not sized by the code yet. The bias network is drawn with the OTA.
