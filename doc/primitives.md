# DC benches for the mirrors and the bulk-driven pair

The current mirrors and the bulk-driven pair set every quiescent current of the OTA and its common-mode loop, so we characterise them at DC before the block exists. Each bench is a plain ngspice deck under `benches/primitives/`, run on the netlist that `signoff extract` writes from the built GDS, with the kit's typical models. The mirror decks also run on the netlister's own subcircuit (`views/<kit>/<cell>.spice`) as a second simulation.

| cell | ports | devices |
|---|---|---|
| mirror_n | IREF OUT1 OUT4 VSS | nMOS, A is the diode on IREF, B copies 1:1 to OUT1, C copies 1:4 to OUT4, unit W/L = 2/2 um |
| mirror_p | IREF OUT1 OUT4 VDD | the same in pMOS |
| bulk_pair | DA VG S WA DB WB VSS | two pMOS devices of four units (W/L = 2/1 um), each in its own well (WA, WB), common gate VG and source S |

## Benches

| deck | cell | prints |
|---|---|---|
| `mirror_n.sp` | mirror_n | `i_ref`, `i_out1`, `i_out4`, `ratio_out1`, `ratio_out4`, `v_iref`, `ratio_out1_at_diode`, `ratio_out4_at_diode` |
| `mirror_p.sp` | mirror_p | the same names |
| `bulk_pair.sp` | bulk_pair | `vg_bias`, `ida_bias`, `idb_bias`, `iwa_bias`, then `ida_<cold or hot>_wa<mV>`, `idb_...` and `iwa_...` for every point of the well sweep |

- `benches/primitives/run.sh` extracts mirror_n, mirror_p and bulk_pair for both kits, copies each kit's netlists to `/tmp/baytiler-prim/<kit>/extracted/` before the other kit is extracted (both configurations write the same `build/extracted/` paths), and runs every deck on the extracted netlist and on the schematic. Each run has its own folder (`/tmp/baytiler-prim/<kit>/<deck>_<extracted or schematic>/`) holding the deck, the cell's netlist, a `models.spice` with the kit's `.lib` line and the kit's ngspice init as `.spiceinit`. The collected figures go to `/tmp/baytiler-prim/results.txt`.
- Models are the typical sections, `sky130.lib.spice tt` (combined library) on sky130A and `cornerMOSlv.lib mos_tt` on ihp-sg13g2, with `PDK=ihp-sg13g2` set for the OSDI lines of the IHP init.
- Every run uses one thread (`OMP_NUM_THREADS=1`, `set num_threads=1`) and at most three runs go at once. Nothing is random.
- The extraction is capacitance only, so a DC figure can differ between the extracted netlist and the schematic only through the junction areas, which Magic writes (as, ad, ps, pd) and the netlister does not.

All figures below come from one pass of `run.sh` (ngspice-45, typical models) unless a line says otherwise.

## Mirror ratios

The reference is 1 uA at 27 C with a 0.80 V supply. For mirror_n a current source from VDD feeds IREF, and for mirror_p the same current is drawn out of IREF. OUT1 and OUT4 are held at 0.40 V. The ratio is the output current over the current measured in series with IREF, against the drawn 1 and 4.

| kit | cell | netlist | I(OUT1)/I(IREF) | I(OUT4)/I(IREF) | V(IREF) |
|---|---|---|---|---|---|
| sky130A | mirror_n | extracted | 0.9837 | 3.9346 | 0.489 V |
| sky130A | mirror_n | schematic | 0.9837 | 3.9346 | 0.489 V |
| sky130A | mirror_p | extracted | 0.9809 | 3.9236 | 0.232 V |
| sky130A | mirror_p | schematic | 0.9809 | 3.9236 | 0.232 V |
| ihp-sg13g2 | mirror_n | extracted | 1.1103 | 4.4411 | 0.249 V |
| ihp-sg13g2 | mirror_n | schematic | 1.1103 | 4.4411 | 0.249 V |
| ihp-sg13g2 | mirror_p | extracted | 0.9977 | 3.9909 | 0.368 V |
| ihp-sg13g2 | mirror_p | schematic | 0.9977 | 3.9909 | 0.368 V |

The error is the difference in drain voltage between the diode and the outputs, not the layout. The same decks then move both outputs to V(IREF) and print `ratio_out1_at_diode` and `ratio_out4_at_diode`, which come to 1 and 4 within 0.003 % on both kits, both cells and both netlists. The extracted and schematic runs agree to five significant digits.

- On sky130A the outputs sit below the diode voltage (by 0.09 V in mirror_n and 0.17 V in mirror_p), so they carry 1.6 % and 1.9 % less than drawn.
- On ihp-sg13g2 the nMOS diode sits at only 0.249 V, so the outputs at 0.40 V have 0.15 V more drain voltage and carry 11 % more than drawn. That is an output conductance of about 0.7 per volt of drain current at L = 2 um in weak inversion, several times that of the sky130A nMOS (about 0.18 per volt from the same runs). Mirrors of sg13_lv_nmos in the OTA need their drain voltages matched, or a cascode, where their ratio matters.

## Bulk-driven pair

### Gate bias

S is held at 0.76 V, DA and DB at 0.30 V and both wells at 0.38 V. `bulk_pair.sp` sweeps VG from 0 to 0.76 V in 1 mV steps at 27 C, finds the VG at which I(DA) is 3 uA, and keeps that VG for the rest of the run. The source-well junction is then forward biased by 0.38 V.

| kit | netlist | VG | I(DA) = I(DB) | current into WA |
|---|---|---|---|---|
| sky130A | extracted | 0.3391 V | 3.000 uA | -57 pA |
| ihp-sg13g2 | extracted | 0.4208 V | 3.000 uA | -18 pA |

### Drain current against well voltage

WA is swept from 0.20 to 0.60 V with WB at 0.38 V, at -40 C and at 85 C, typical models, VG fixed as above. I(DA) in uA, from `bulk_pair.sp` on the extracted netlists. The last row is I(DB), whose well stays at 0.38 V.

| V(WA) (V) | sky130A, -40 C | sky130A, 85 C | ihp-sg13g2, -40 C | ihp-sg13g2, 85 C |
|---|---|---|---|---|
| 0.20 | 1.627 | 9.832 | 3.601 | 9.412 |
| 0.25 | 1.205 | 9.050 | 2.798 | 7.938 |
| 0.30 | 0.879 | 8.242 | 2.158 | 6.709 |
| 0.35 | 0.635 | 7.447 | 1.650 | 5.677 |
| 0.40 | 0.456 | 6.688 | 1.249 | 4.806 |
| 0.45 | 0.327 | 5.974 | 0.935 | 4.067 |
| 0.50 | 0.235 | 5.310 | 0.692 | 3.437 |
| 0.55 | 0.169 | 4.699 | 0.507 | 2.901 |
| 0.60 | 0.122 | 4.139 | 0.368 | 2.443 |
| I(DB), WB at 0.38 V | 0.520 | 6.987 | 1.398 | 5.137 |

The gate is held at a fixed voltage in this bench, so the pair current moves by a factor of 13 (sky130A) and 3.7 (ihp-sg13g2) between -40 C and 85 C. In the OTA the gate bias comes from the bias network, and these columns only show the bulk transfer at each temperature.

### Source-well junction

The worst point of the sweep is WA = 0.20 V at 85 C, where the source-well junction is forward biased by 0.56 V (0.76 V less 0.20 V). The drain-well junction is forward biased by 0.10 V there, which adds nothing that shows at this scale. The current into WA is negative, so it leaves the well through the WA pin.

| kit | netlist | temperature | current into WA | I(DA) | share of I(DA) |
|---|---|---|---|---|---|
| sky130A | extracted | 85 C | -0.339 uA | 9.832 uA | 3.5 % |
| sky130A | extracted | -40 C | -23 pA | 1.627 uA | under 0.01 % |
| ihp-sg13g2 | extracted | 85 C | -0.110 uA | 9.412 uA | 1.2 % |
| ihp-sg13g2 | extracted | -40 C | -2.2 pA | 3.601 uA | under 0.01 % |

The sky130A pfet model computes its junction current from as, ad, ps and pd. The extracted netlist carries them for every active unit (as = ad = 0.8 um2, ps = pd = 4.8 um), so the sky130A figures above are the model's junction current for the drawn diffusion. The schematic carries none, and the model then gives a current that falls as the temperature rises (-29 uA at -40 C and -24 nA at 85 C at the same point, `bulk_pair.sp` on the schematic). That is no junction, so we take no figure from it. A one-off run of `bulk_pair.sp` on the sky130A schematic with the extracted areas added by hand (not part of `run.sh`) gave the extracted figures again. The IHP model fills in areas from the width when none are given, so its schematic run lands close to the extracted one (-0.099 uA at 85 C).

Neither netlist has a well-to-substrate diode. WA stays above VSS in every bench here, so that junction is reverse biased and its leakage is left out.

## Coupling onto the wells

The wells are the inputs of the bulk-driven pair, so the wiring capacitance onto them matters to the common-mode loop. The first pass of `run.sh` showed the halves far apart on sky130A (DB to WA 4.13 fF against DA to WB 0.35 fF, DB to WB 4.55 fF against DA to WA 0.38 fF), because the Metal2 tracks ran in port order and put DB beside both wells. The array compiler now orders the tracks and straps of a pair as bulk, the first device's own nets, the shared nets and the second device's own nets in mirror (for bulk_pair VSS, DA, WA, VG and S, WB, DB). From the netlists of a second pass of `run.sh` after that change (capacitance only, in fF):

| pair of nets | sky130A | ihp-sg13g2 |
|---|---|---|
| DA to WA | 3.92 | 7.69 |
| DB to WB | 4.65 | 8.90 |
| DA to WB | 0.33 | 0.14 |
| DB to WA | 0.37 | 0.18 |
| S to WA | 5.04 | 8.54 |
| S to WB | 5.79 | 9.80 |
| VSS to WA | 6.07 | 2.08 |
| VSS to WB | 6.04 | 2.02 |

Each well now couples to its own drain, and the cross terms are small and alike. What is left (own drain 16 % apart, S 13 % apart on sky130A) comes from the straps, which all sit on the right of the array, so B's tracks run further than A's. No AC bench has looked at what this does to the loop. The DC figures above did not move between the two passes.

## Not run

- Mismatch. No Monte Carlo sample was run, so the ratios above are systematic only.
- Corners other than tt, and supplies other than 0.80 V (mirrors) and the bias above (pair).
- The mirrors at any temperature other than 27 C.
- The bulk-driven pair on the schematic as a figure of record. Those runs exist in `/tmp/baytiler-prim/<kit>/bulk_pair_schematic/` and are quoted above only for the junction areas.
- Wire resistance. The extraction is capacitance only, so the extracted and schematic DC figures of a mirror can agree exactly.
- AC, noise and transient behaviour of any primitive.
- The decks are not yet rows of a signoff configuration, so `signoff run` does not judge them.
