# The QFG OTA at transistor level (sky130A, first cut)

The OTA is described once in `blocks/qfg_ota/qfg_ota.toml` as instances of our primitive cells and their nets, and `python3 -m baytiler block` writes its subcircuit with the subcircuits of its cells (`views/sky130A/qfg_ota.spice`, held equal to the rebuilt one). Every unit is its own instance of a kit device, no instance carries `m=`, and nothing inside the block is ideal. IBIAS (3 uA) and the 2 pF loads are the benches' own. Only sky130A is netlisted so far. The cells that only the OTA uses (bias_n, bias_p, rep_m1, tail_res, rep_m3, rep_m9, diode_n, out_n, out_p, cm_n, cm_pair) are not drawn on ihp-sg13g2 yet.

## Topology

| part | cells | what it does |
|---|---|---|
| bias | bias_n, bias_p | IBIAS into an nMOS diode; every current is a copy of it (tail 12 uA, replicas and the common-mode tail) |
| input | input_pair, cap_input, pseudo_res | M1/M2 with C_G from the inputs and C_F1/C_F2 from the opposite outputs; the floating gates held on VB1 |
| VB1 replica | rep_m1, tail_res | a copy of M1 at its current density, diode-connected, on a long triode nMOS that stands in for the tail's drain-source voltage (S4) |
| first-stage load | load_pair, cross_pair, pseudo_res, rep_m3 | M5/M6 diodes and the cross-coupled M3/M4, whose gates are coupled through C_F3/C_F4 and held on the VB3 replica |
| output | out_n, out_p, cap_output, pseudo_res, diode_n, rep_m9 | M7/M8 and M9/M10, all four gates quasi-floating: coupled from VO1/VO2 through C_G5/C_G6 and C_G9/C_G10, held at DC on VB7, VB9P and VB9N |
| DC loop of the outputs | cm_pair, cm_n | a bulk-driven pMOS pair with halves whose wells are OUTP, OUTN and VCM; the halves' currents, copied into the VB9P/VB9N replicas above a floor, set M9/M10 together (common mode) and apart (differential DC) |

- M9/M10 do not take their gates from VO1/VO2. A gate on VO1 would copy M5 (L = 0.35 um, for B1) at another length, and F1 showed that the ratio moves 45 % across corners. Their gates are coupled from VO1/VO2 instead, so the stage stays class AB above the QFG corner.
- The one pair that senses the outputs serves both loops that case S1 asked for. Its halves act on M9 and M10 separately, so a differential error moves them apart and a common-mode error moves them together. No diode return sets the outputs' common mode against the loop. The correction reaches the gates through the pseudo-resistors, so it acts below the QFG corner only.
- The wells hang on the outputs and on VCM, which are driven nodes, so their junction current flows into those nodes and not through a pseudo-resistor (S2).
- The first stage carries no common-mode current, so the ratio of O5 does not move with the loop.
- C_G9/C_G10 (600 fF) take the place of the sense capacitors in cap_output, which the well sensing does not need. The block holds 152 units of 50 fF.

## Figures on the schematic

From `signoff run signoff/qfg_ota_sky130.toml --only spec` on the schematic view (the benches `op` and `loop_dm` at every corner of the locked limits, IBIAS 3 uA, 2 pF on each output, gmin 1e-18 S in every deck):

| corner | idd (uA) | OUTP (V) | output common mode against VCM (mV) | gain_db | ugf (MHz) | pm (deg) |
|---|---|---|---|---|---|---|
| tt | 50.2 | 0.372 | -28 | 41.9 | 6.83 | 47.2 |
| ss_hot | 49.8 | 0.371 | -9 | 41.7 | 5.60 | 50.0 |
| ff_hot | 54.8 | 0.522 | +102 | 27.5 | 4.47 | 69.4 |
| ss_cold | 20.3 | 0.022 | -358 | no crossing | | |
| ff_cold | 41.9 | 0.018 | -402 | no crossing | | |
| sf_cold | 8.8 | 0.160 | -220 | no crossing | | |
| fs_cold | 24.0 | 0.756 (OUTN 0.010) | +3 | no crossing | | |

- At tt and ss_hot the OTA works: the gain (41.9 dB) is near the 44.7 dB that the sizing code computed from unit devices, the unity-gain frequency meets its row, and the phase margin (47 degrees) does not.
- At ff_hot the outputs sit 102 mV above VCM and the gain falls to 27.5 dB. The pMOS at L = 0.35 um leaks so much there that M5 carries its current at a VSG of 65 mV.
- At every -40 C corner the operating point is not found: ngspice's gmin and source stepping fail, and its transient fallback leaves the floating gates where the ramp put them (FG1 at 0.48 to 0.53 V against VB1 at 0.67 V at ss_cold). The pseudo-resistors are near 1e16 to 1e18 ohm at -40 C, so the floating gates carry almost no conductance in the solve. In the same runs the pMOS bias diodes need 0.65 to 0.7 V at ss_cold, which leaves the nMOS copies below them under 0.1 V. Both stand in `signoff/pending`.
- idd stays under 60 uA at every corner (54.8 uA at ff_hot).

## The loop against the open-loop bench

`signoff sim signoff/qfg_ota_sky130.toml loop_dm --corner tt --schematic` and the same for `open_loop` (inputs driven in antiphase, no feedback). `loop_dm` is a unity-gain loop with the double-injection probe in both wires, T = (Tv Ti - 1)/(Tv + Ti + 2). The probe's formula was checked on a single loop of known return ratio (a VCVS of -100 with 1 kohm out into 10 kohm, T = 90.91 by hand and 90.91 from the probe).

| corner | gain, loop_dm (dB) | gain, open loop (dB) | crossover, loop_dm (MHz) | crossover, open loop (MHz) | pm, loop_dm | pm, open loop |
|---|---|---|---|---|---|---|
| tt | 41.893 | 41.890 | 6.83 | 6.95 | 47.2 | 48.0 |
| ss_hot | 41.712 | 41.711 | 5.60 | 5.68 | 50.0 | 50.7 |
| ff_hot | 27.533 | 27.534 | 4.47 | 4.61 | 69.4 | 69.1 |

The gain agrees within 0.01 dB and the crossover within 3 %, inside the 1 dB and 10 % asked. The inputs of the OTA are the C_G plates, so with OUTP on INN the feedback factor is one.

## Not built or not run

- The benches loop_cm, offset and mc_yield, and fs_loop in loop_dm. mc_yield has no test of a sample without a crossing yet (O3).
- The OTA on ihp-sg13g2, and the cells it needs there.
- The C_F fault. The sizing code computes that doubling C_F1/C_F2 takes the first-stage ratio from 0.63 to 0.76 at ff_hot on sky130A (from 0.63 to 0.72 on ihp-sg13g2) and raises the gain by 1.7 dB. No row reads the ratio until fs_loop exists, and gain_dm already fails, so the fault stands in `signoff/pending` with these figures.
- The sizing code still assumes M11/M12 floor currents in the first stage, which this schematic does not have.
