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
- The wells hang on the outputs and on VCM, which are driven nodes, so their junction current flows into those nodes and not through a pseudo-resistor (S2). The wells of the output halves are the pins SNP and SNN, joined to OUTP and OUTN outside the block, so that loop_cm can break the loop there.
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
- At ff_hot the outputs sit 102 mV above VCM and the gain falls to 27.5 dB. The pMOS at L = 0.35 um leaks so much there that M5 carries its current at a VSG of 65 mV. The common mode is the DC loop's: it is proportional, and at ff_hot its halves on the outputs must carry 0.184 uA a unit against the reference half's 0.212 (13 % less) for M9 to meet M7 (12.5 uA each), read from the devices' drain currents in the op deck of `signoff sim ... op --corner ff_hot --schematic` run by hand with more prints. With the weak body effect at 85 C that takes 100 mV between the wells.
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

## Where the gain goes, and six trials

The open-loop bench at tt, with the differential signal read at 1 kHz at each node (a copy of its deck with more prints, run by hand): 1 V between the inputs gives 1.01 V between FG1 and FG2 (C_G/C_T with the positive feedback of C_F1/C_F2), 3.66 V between VO1 and VO2, 1.08 V between FG7 and FG8, 2.60 V between FG9 and FG10, and 124 V between the outputs (41.9 dB). The gates of M7/M8 see only 0.30 of VO1 - VO2: C_G5/C_G6 (300 fF) are small beside the gate capacitance of M7 (16/2 um a side), where C_G9/C_G10 give 0.71.

Trials on copies of the schematic view, run by `signoff sim ... loop_dm --schematic` through a temporary configuration (not committed). "L x 2" doubles W and L of out_n, out_p, rep_m9 and diode_n; "C_G5 x N" repeats the C_G5/C_G6 devices of cap_output N times, and so on:

| trial | gain_db tt | ss_hot | ff_hot | pm tt (deg) | fs_loop tt |
|---|---|---|---|---|---|
| as drawn | 41.9 | 41.7 | 27.5 | 47.2 | 0.590 |
| L x 2 | 36.4 | 34.8 | 24.4 | 31.3 | 0.590 |
| C_F3 x 2 | 43.7 | 43.4 | 27.9 | 45.0 | 0.667 |
| L x 2, C_F3 x 2 | 38.2 | 36.5 | 24.7 | 27.8 | 0.667 |
| C_G5 x 3 | 44.4 | 44.0 | 29.9 | 49.8 | 0.590 |
| C_G5 x 3, C_F3 x 2 | 46.2 | 45.7 | 30.2 | 47.8 | 0.667 |
| L x 2, C_G5 x 8, C_G9 x 3, C_F3 x 2 | 48.9 | 47.2 | 35.5 | 39.4 | 0.667 |

- Longer output devices alone lose gain: their gate capacitance takes the attenuation of C_G5 and C_G9 down faster than their output conductance falls.
- The best trial, 48.9 dB at tt, adds 2.1 pF of C_G5/C_G6 and 0.6 pF of C_G9/C_G10, on arrays already 2.7 times over the area budget, and its phase margin falls to 39 degrees.
- ff_hot stays lowest in every trial, 35.5 dB at best. There the first stage is lost before the output stage counts: M5 (64/0.35 um, short for the headroom of B1 at the cold corners) leaks so much at ff and 85 C that it carries its 6 uA at a VSG of 65 mV, and fs_loop falls to 0.2.
- So gain_dm is not reached by resizing this schematic. The ff_hot first stage needs a load that keeps its gain at ff and 85 C without losing the cold headroom, and the sizing code's budget must count the gate coupling of this schematic: it weighs gm7 by C_G5 against the gate (0.30 here) but takes gm9 at full weight, as for the architecture's M9 with its gate on VO1, where this schematic couples it through C_G9 (0.71).

## The first stage's positive feedback

loop_dm prints fs_loop, the return ratio of the first-stage outputs at 1 kHz: C_F1/C_F2 feed VO2/VO1 back onto the input floating gates and C_F3/C_F4 onto the gates of the cross-coupled M3/M4, and the first stage latches when the ratio reaches 1. With both outputs held on 1 F, the deck injects a differential current at VO1/VO2, then at FG1/FG2, then at FG3/FG4, and solves the three runs for the direct gains of the two paths (the deck's comment gives the algebra). `tests/test_benches.py` checks the algebra on stand-ins whose ratio is set through one path, the other, or both, at 0.99 and 1.01.

| corner | fs_loop, loop_dm | the sizing code's ratio |
|---|---|---|
| tt | 0.590 | 0.592 |
| ff_hot | 0.198 | 0.627 |

At tt the bench and the sizing code (`sizing/sizes/budgets.md`, first-stage ratio at tt) agree within 0.4 %; the sizing code counts gm5 alone in the denominator and the bench counts the output conductances beside it. At ff_hot the schematic's operating point is not the sizing code's (M5 at a VSG of 65 mV, the outputs 102 mV above VCM), and the ratio falls with it.

The fault of this step doubles C_F1/C_F2. Run on a copy of the schematic view with the two C_F devices of cap_input repeated (`signoff sim` through a temporary configuration, not committed):

| corner | fs_loop | gain_db | ugf (MHz) | pm (deg) |
|---|---|---|---|---|
| tt | 0.720 (0.590 as drawn) | 44.56 (41.89) | 6.66 (6.83) | 47.2 (47.2) |
| ss_hot | 0.717 | 44.23 (41.71) | 5.44 (5.60) | 50.4 (50.0) |
| ff_hot | 0.263 (0.198) | 27.64 (27.53) | 4.32 (4.47) | 70.3 (69.4) |

The ratio rises past the sizing code's bound of 0.7 at tt and ss_hot, but no locked row reads that bound: fs_loop gates only mc_yield's pass, at 1, and gain_dm already fails as drawn. The fault therefore stays in `signoff/pending` with these figures rather than as a `[[fault]]` entry whose row would fail with or without it.

## The common-mode loop

The wells of the DC loop's error pair are the block's pins SNP and SNN, which every bench joins to OUTP and OUTN (a user of the block does the same). `benches/qfg_ota/loop_cm.sp` puts the balanced probe of loop_dm in those two wires, between the outputs, which are this OTA's sense node, and the wells, and injects in phase in both, so that it opens the common-mode loop and leaves the differential one closed. From `signoff sim signoff/qfg_ota_sky130.toml loop_cm --corner C --schematic`:

| corner | cm_dc_db (|T| at 1 uHz) | crossover | cm_pm_deg |
|---|---|---|---|
| tt | 2.9 | 2.36 mHz | 134.4 |
| ss_hot | 3.0 | 0.64 Hz | 150.3 |
| ff_hot | below 0 dB | none | |
| -40 C corners | no operating point (F8) | | |

The loop has almost no gain: 2.9 dB at tt, and at ff_hot it never reaches 0 dB, which is why the outputs sit 102 mV above VCM there. Its crossover lies near the pole of FG9/FG10, which the pseudo-resistors pr9p/pr9n hold on the VB9 replicas.

Hand estimate at tt, from the devices' small-signal values of an operating point on the schematic (the deck above with `@m...[gm]`, `[gmbs]`, `[gds]`, `[gbd]` and `[cgg]` printed, run by hand). A common-mode step on both wells moves the current of each output half of the pair by 2 gmbs of a unit (1.04 uS): of the four units' 4 gmbs, the tail takes back a quarter of the sixteen units' 8 gmbs. cm_n copies it twice into VB9P, where four rep_m9 units load it with gm + gds (41.7 uS), so VB9P moves 0.0499 V a volt. Sixteen M9 units (161 uS) drive the output against 4 gds7 + 16 gds9 (4.88 uS), 33.1 V a volt. T0 = 1.65 (4.35 dB). The pole is that of FG9: the four pseudo-resistor devices on it conduct 4 (gbd + gds) = 1.42e-14 S, almost all through their drain junctions (gbd 3.52e-15 S a device against a channel gds of 2.2e-17 S at a VSG of -0.49 V), across C_G9 plus the gates of M9 and of the pseudo-resistors, 0.804 pF, so f_p = 2.80 mHz. One pole gives the crossover at f_p (T0^2 - 1)^0.5 = 3.68 mHz, against 2.36 mHz from the probe. The hand gain is 18 % above the probe's 2.9 dB, and so near 1 that the crossover moves 1.6 times with it: with the probe's T0 the same pole gives 2.74 mHz. A single pseudo-resistor device with 0.785 pF alone, on the same models, has its pole at 2.87 mHz, as 4 (gbd + gds)/(2 pi C) gives.

The bench's logic is tested on a stand-in with a common-mode loop of 20 dB and a pole at 1 Hz (`tests/test_benches.py`): it reads 20.0 dB, a crossover within 1 % of the hand 9.95 Hz and a margin of 95.7 degrees, and a loop of 0.9 gives no crossover and a void run.

## Offset

`benches/qfg_ota/offset.sp`, from `signoff sim signoff/qfg_ota_sky130.toml offset --corner tt --schematic` (40 fixed-seed mismatch samples at tt, the row offset_sigma).

The architecture's bench injects current into FG1 and FG2 until the differential output is zero and refers the gate difference to the input by C_T/C_G. On this schematic that servo has nothing to null. Every gate of the OTA is quasi-floating, so at DC no path runs from the floating gates to the outputs: in a trial of the servo at tt (run by hand on the deck of that command, not a bench), 1 fA into FG1 moved FG1 - FG2 by 4.8 mV and the output difference by under 20 uV. The outputs at DC are set by the replicas and the block's own DC loop. In a capacitive feedback loop the block alone sets the output at DC, so the offset that the loop sees is the output difference that the DC loop leaves, and with a feedback factor of one the input-referred offset equals it. The bench therefore wires the OTA in unity gain, as loop_dm does, and prints V(OUTP) - V(OUTN) as offset_mv. The method stands in `signoff/pending` as a departure from the architecture.

| run | offset_mv | V(VO1) - V(VO2) (mV) | output common mode against VCM (mV) |
|---|---|---|---|
| tt, no mismatch | 0.001 | 0.000 | -28.0 |
| tt, 40 samples | -79.1 to +88.4, sigma 38.9 | -9.5 to +9.2, sigma 3.9 | -232.8 to +108.4, sigma 79.2 |

The row asks for 4 mV sigma, and the schematic gives 38.9 mV. The first stage's own offset (3.9 mV sigma at VO1/VO2) stays in the first stage. The output difference comes from the DC loop: the bulk-driven pair senses the outputs on its wells, so its gate-referred mismatch is divided by the body factor, and cm_n, the VB9 replicas and M9/M10 add theirs. The same mismatch moves the output common mode by 79 mV sigma. This is F9 of the review table.

A first trial of where the output difference comes from scaled W and L of some cells by 3 (area 9 times, W/L kept) in a copy of the schematic view, and ran the offset bench at tt on 40 samples through a temporary configuration (not committed). Scaling moves the operating point as well, so the figures bound the sources and do not separate them:

| cells scaled | offset sigma (mV) | output common mode against VCM (mV) |
|---|---|---|
| none (the committed schematic) | 38.9 | -233 to +108 |
| cm_pair | 35.3 | -228 to +105 |
| cm_n | 34.1 | -199 to +108 |
| rep_m9, bias_n | 14.4 | +137 to +285 |
| out_p, out_n | 3.3, with the outputs near VSS | -363 to -347 |
| all cells of the DC loop and the bias | 13.3 | -124 to +12 |

Nine times the area of every cell of the loop leaves 13.3 mV, over three times the row, so area alone does not mend F9: the DC loop needs another topology (more gain before its first mismatched device, or a gate-driven sense).

The bench's logic is tested on stand-in OTAs of known offset (`tests/test_benches.py`): output shifts of +2 and -1 mV give +3.000 mV, and the reverse gives -3.000 mV.

## Yield

`benches/qfg_ota/mc_yield.sp` is loop_dm with a pass figure: 1 when the loop gain at 1 kHz meets gain_dm with the negative-feedback sign, the crossover meets ugf_dm and pm_dm, and fs_loop is at most 1, and each output sits at least 0.1 V from each rail (about 2/(gm/ID) of the output devices). A sample whose loop never crosses 0 dB gives pass = 0 and no ugf_mhz or pm_deg, which the bench lists in may_fail (O3).

From `signoff run signoff/qfg_ota_sky130.toml --only spec` (40 samples at each of ss_hot and ss_cold):

| corner | pass, mean | gain_db | ugf (MHz) | pm (deg) | OUTP (V) |
|---|---|---|---|---|---|
| ss_hot | 0 | 34.2 to 44.9 | 5.29 to 5.96 | 47.3 to 56.3 | 0.18 to 0.52 |
| ss_cold | 0 | no crossing (F8) | | | |

`tests/test_benches.py` runs the deck on stand-in OTAs: a loop of -6 dB at every frequency gives pass = 0 with no error (O3), and gain, crossover, phase margin, fs_loop and each output's distance from each rail are set just past their limits on either side, with OUTP and OUTN out of range in turn. The stand-in of 80 dB with a pole at 995 Hz reads 76.97 dB at 1 kHz, the hand value, and a crossover within 3 % of 9.95 MHz. The same tests found that loop_dm printed a positive gain for a loop of the positive-feedback sign below 0 dB; it now prints the negative of the magnitude in dB whenever the sign is positive feedback.

## Not built or not run

- The OTA on ihp-sg13g2, and the cells it needs there.
- The C_F fault as a `[[fault]]` entry. No locked row fails when C_F1/C_F2 are doubled (see The first stage's positive feedback), so the fault stands in `signoff/pending` with its figures.
- The sizing code still assumes M11/M12 floor currents in the first stage, which this schematic does not have.
