# MIM capacitor arrays on sky130A

The OTA's capacitors are drawn as arrays of unit MIM capacitors (cap_mim_m3_1) by the same description, array compiler and tracks as the MOS cells. The first array is `cap_input`, which holds the capacitors of the first stage.

## Unit and array

- A unit is a 5 by 5 um capm square on a met3 bottom plate that encloses it by 0.14 um (capm.3). Via3 cuts fill the capm with 0.14 um of enclosure (capm.4), and a met4 plate over them is the top plate.
- Bottom plates stand 1.2 um apart (capm.2b), so the site pitch across a row is 6.48 um, as the architecture's budget assumes.
- Both plates drop into the channel below their row, the bottom plate on a met3 stub and the top plate on a met4 stub through a met3 pad. Tracks are met2, as in the MOS arrays, and end on met1 straps at the right side.
- Magic's rules keep unrelated met3 1.34 um from any capm. The pads of the top plates are such met3, so every channel keeps that clearance on both sides of its tracks. This is what makes a row much taller than the 6.48 um site.
- Dummy units have both plates on VSS. A ptap ring on VSS closes the array.
- A description may give each capacitor's value (`c_ff`). It must be a whole number of units at the kit's typical area density (2.0 fF/um2), and the pattern must hold that many units.

## cap_input

| device | top plate | bottom plate | units | value |
|---|---|---|---|---|
| A (C_G, positive side) | FG1 | INP | 20 | 1.0 pF |
| B (C_G, negative side) | FG2 | INN | 20 | 1.0 pF |
| C (C_F1) | FG1 | VO2 | 2 | 100 fF |
| E (C_F2) | FG2 | VO1 | 2 | 100 fF |

The pattern is 4 rows of 11 sites, and rows 3 and 4 are rows 1 and 2 turned through half a turn, so every device has its centroid on the array centre. With one ring of dummies the array holds 78 sites.

## Figures

From `signoff run signoff/qfg_ota_sky130.toml` (drc, lvs and pex pass) and `benches/capacitors/run.sh` (ngspice AC at 1 MHz, tt, on the netlist that `signoff extract` writes and on our schematic):

| figure | value | from |
|---|---|---|
| size | 90.45 by 63.07 um, 5,705 um2 | pin view of the build |
| area a site | 73 um2, against 42 um2 in the architecture's budget | 5,705 um2 over 78 sites |
| C from INP to FG1, drawn | 1000 fF (20 units of 25 um2 at 2.0 fF/um2) | hand calculation |
| C from INP to FG1, schematic | 1060.9 fF | `cap_input_c.sp` on `views/sky130A/cap_input.spice` |
| C from INP to FG1, extracted | 1136.6 fF | `cap_input_c.sp` on the extracted netlist |
| C from INP to FG2, extracted | 29.0 fF | the same run |

- The schematic lies 6 % above the hand value, because the kit's model adds a small width and length offset to each unit. The extracted array adds 76 fF of wiring between the two plates, 7 % of C_G.
- The wiring is not symmetric between the halves. INP couples 29.0 fF to FG2, while INN couples 2.1 fF to FG1 (from the extracted netlist's coupling capacitors). FG1 has 39.4 fF to VSS against 13.7 fF on FG2. The track order is balanced only for arrays of two devices, and the straps all sit on the right. Both asymmetries stand in `signoff/pending`.
- The capacitors of the second stage and the common-mode loop (C_F3/C_F4, C_G5/C_G6, C_C and the sense capacitors) are not drawn yet. At this site area the whole set (about 200 sites) would need about 14,600 um2 against the 7,600 um2 budgeted, which is an estimate, not a drawing.

## Not run

- No corner other than tt, and no mismatch of the capacitors.
- No array on ihp-sg13g2. The kit table has no cap_cmim layers or rules yet.
- No AC bench of the QFG input with these arrays.
