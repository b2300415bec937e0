# MIM capacitor arrays

The OTA's capacitors are drawn as arrays of unit MIM capacitors by the same description, array compiler and tracks as the MOS cells. Two common arrays hold all of them on each kit. `cap_input` holds the capacitors of the first stage and `cap_output` those of the second stage and the common-mode loop. Both are described once per kit under `cells/<kit>/`, and the two descriptions of a cell differ only in kit, device and unit size.

## Unit

| | sky130A | ihp-sg13g2 |
|---|---|---|
| device | cap_mim_m3_1 | cap_cmim |
| bottom plate | met3, 0.14 um round the dielectric (capm.3) | Metal5, 0.6 um round MIM (MIM.c) |
| top plate | via3 cuts 0.14 um inside capm (capm.4), met4 over them | Vmim cuts 0.36 um inside MIM (MIM.d), TopMetal1 over them |
| unit | 5 by 5 um, 50 fF at 2.0 fF/um2 | 5.78 by 5.78 um, 50.1 fF at 1.5 fF/um2 |
| space between bottom plates | 1.2 um (capm.2b) | 0.6 um, so that the top plates keep 1.64 um (TM1.b) |
| site pitch across a row | 6.48 um | 7.58 um |
| clearance of a channel pad from the dielectric | 1.34 um to unrelated met3 (capm.11 in Magic's rules) | 1.7 um, TM1.b from the top plate's TopMetal1, which stands 0.06 um past MIM |

- Both plates drop into the channel below their row, the bottom plate on a stub of its own metal and the top plate on a stub of the top metal. Each stub ends on a via stack down to its met2 track, and the tracks end on met1 straps at the right side.
- Every channel keeps the dielectric clearance on both sides of its tracks, which is what makes a row much taller than its site.
- Channels between two rows of active units all take the height of the fullest, so the rows lie on one pitch. A pattern that is centred by its sites is then centred on the drawing too, even where rows hold different nets (`cap_output`, and the case `good_uneven_caps.toml`).
- Dummy units have both plates on VSS. A ptap ring on VSS closes the array.
- On sky130A a description may state each capacitor's value (`c_ff`), which must be a whole number of units at the kit's typical density. No 5 nm square gives 50 fF at 1.5 fF/um2, so the ihp-sg13g2 descriptions count units only.

## The arrays

| device | cap_input | top plate | bottom plate | units |
|---|---|---|---|---|
| A, B | C_G | FG1, FG2 | INP, INN | 20 each |
| C, E | C_F1, C_F2 | FG1, FG2 | VO2, VO1 | 2 each |

| device | cap_output | top plate | bottom plate | units |
|---|---|---|---|---|
| A, B | C_C | VO1, VO2 | OUTP, OUTN | 32 each |
| C, E | C_G5, C_G6 | FG7, FG8 | VO1, VO2 | 6 each |
| F, G | C_F3, C_F4 | FG3, FG4 | VO2, VO1 | 4 each |
| K, L | C_G9, C_G10 | FG9, FG10 | VO1, VO2 | 12 each |

- The architecture counts 132 units. C_C is 1.6 pF a side. C_G5/C_G6 and C_F3/C_F4 are first cuts (300 and 200 fF). The OTA schematic couples M9/M10 through C_G9/C_G10 (600 fF) as well and senses the common mode on wells, not on capacitors (`doc/ota_schematic.md`), so the arrays hold 152 units.
- Bottom plates sit on the low-impedance side of each capacitor, the inputs and outputs rather than the floating gates and VO1/VO2.
- In both arrays rows 3 and 4 are rows 2 and 1 turned through half a turn, so every device has its centroid on the array centre. The rows of `cap_output` spread each device evenly along them.

## Capacitance

Drawn values are units times the unit C above. The decks `benches/capacitors/cap_input_c.sp` and `cap_output_c.sp` drive one port with 1 V of AC at 1 MHz, hold every other port at AC ground and read C from the current into each. `benches/capacitors/run.sh` runs them at the typical capacitor section on our schematic views and on the netlists that `signoff extract` writes with `signoff/qfg_ota_sky130.toml` and `signoff/qfg_ota_ihp.toml` (capacitance only).

| kit | capacitor | drawn (fF) | schematic (fF) | extracted (fF) |
|---|---|---|---|---|
| sky130A | C_G, INP to FG1 | 1000 | 1060.9 | 1136.6 |
| sky130A | C_C, OUTP to VO1 | 1600 | 1697.4 | 1838.6 |
| sky130A | C_G5, VO1 to FG7 | 300 | 318.3 | 333.6 |
| sky130A | C_F4, VO1 to FG4 | 200 | 212.2 | 222.5 |
| sky130A | C_G9, VO1 to FG9 | 600 | 636.5 | 666.6 |
| ihp-sg13g2 | C_G, INP to FG1 | 1002.3 | 1020.8 | 1092.8 |
| ihp-sg13g2 | C_C, OUTP to VO1 | 1603.6 | 1633.2 | 1791.7 |
| ihp-sg13g2 | C_G5, VO1 to FG7 | 300.7 | 306.2 | 310.6 |
| ihp-sg13g2 | C_F4, VO1 to FG4 | 200.4 | 204.2 | 207.2 |
| ihp-sg13g2 | C_G9, VO1 to FG9 | 601.3 | 612.4 | 620.8 |

- On sky130A the model lies 6 % above the drawn value, because it adds a small width and length offset to each unit.
- On ihp-sg13g2 the model adds 0.04 fF/um of perimeter. By hand, 20 units of 5.78 um squares give 1002.3 fF of area and 18.5 fF of perimeter, 1020.8 fF in all, which is the schematic figure.
- The extracted arrays add 3 to 9 % of wiring between the two plates of each capacitor.

### Coupling between the halves

| kit | coupling | extracted (fF) | its pair |
|---|---|---|---|
| sky130A | INP to FG2 | 29.0 | INN to FG1 is 2.1 fF |
| sky130A | OUTP to VO2 | 72.0 | not measured |
| sky130A | VO1 to FG8, FG3, FG10 | 2.8, 1.0, 5.8 | not measured |
| ihp-sg13g2 | INP to FG2 | 61.9 | not measured |
| ihp-sg13g2 | OUTP to VO2 | 154.3 | not measured |
| ihp-sg13g2 | VO1 to FG8, FG3, FG10 | 4.3, 0.9, 8.3 | not measured |

- Coupling from one side's node to the other side's should be small and, more to the point, equal for the two halves. On sky130A INP couples 29.0 fF to FG2 against 2.1 fF from INN to FG1 (read from the extracted netlist's coupling capacitors), so the wiring of `cap_input` is not symmetric. The track order is balanced only for arrays of two devices, and the straps all sit on the right.
- OUTP to VO2 is a cross-coupled Miller path that works against C_C for differential signals, 4.5 % of C_C on sky130A and 9.6 % on ihp-sg13g2.
- Only one direction was measured for `cap_output` and for ihp-sg13g2, so the asymmetry there is not known. These stand in `signoff/pending`.

## Area

The architecture budgets 132 units in 182 sites at 42 um2 a site, 7,600 um2 with rings. The arrays hold 152 units and are far larger.

| kit | array | size (um) | area (um2) | sites | per site (um2) |
|---|---|---|---|---|---|
| sky130A | cap_input | 90.45 by 63.07 | 5,705 | 78 | 73.1 |
| sky130A | cap_output | 196.53 by 75.07 | 14,754 | 174 | 84.8 |
| sky130A | both | | 20,459 | 252 | 81.2 |
| ihp-sg13g2 | cap_input | 105.51 by 76.54 | 8,075 | 78 | 103.5 |
| ihp-sg13g2 | cap_output | 229.07 by 87.94 | 20,144 | 174 | 115.8 |
| ihp-sg13g2 | both | | 28,219 | 252 | 112.0 |

Areas are signoff's `CELL.area_um2` figures of the same runs. Two arrays with their own rings take 252 sites rather than 182. More of the loss is in the channels. On sky130A a row of `cap_output` is 12.5 um high for a 5.28 um plate, because each channel holds up to eleven tracks and keeps 1.34 um of clearance from the dielectric on both sides. On sky130A the two arrays alone now take more than the 0.02 mm2 of the OTA's stretch row. The budget cannot be met with a channel below every row. Routing over the array, or sharing one channel between two rows that face each other, is what is left to try. The miss stands in `signoff/pending` for both kits.

## Not run

- No corner other than the typical capacitor section, and no mismatch of the capacitors.
- No AC bench of the QFG input with these arrays.
- klayout-pex was not tried on the ihp-sg13g2 arrays. Magic's extraction is the figure here.
