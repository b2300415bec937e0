# The QFG OTA at transistor level (sky130A)

The OTA is described once in `blocks/qfg_ota/qfg_ota.toml` as instances of our primitive cells and their nets, and `python3 -m baytiler block` writes its subcircuit with the subcircuits of its cells (`views/<kit>/qfg_ota.spice`, held equal to the rebuilt one). Every unit is its own instance of a kit device, no instance carries `m=`, and nothing inside the block is ideal. IBIAS (3 uA) and the 2 pF loads are the benches' own. The block is netlisted on both kits; this page holds the sky130A figures, and the ihp-sg13g2 ones stand in their own page.

This is the second pass of the schematic. The first cut held the outputs at DC with a proportional loop: the error pair's currents, copied into diode-connected replicas of M9 above a floor from bias_n. Its loop gain was 2.9 dB at tt, which left the outputs 102 mV above VCM at ff_hot and 38.9 mV of offset sigma. The second pass gives the loop an active load (The DC loop, below). Sections that say "first cut" hold runs of the first pass, kept because the design has not changed where they look.

## Topology

| part | cells | what it does |
|---|---|---|
| bias | bias_n, bias_p | IBIAS into an nMOS diode; every current is a copy of it (tail 12 uA, replicas and the common-mode tail) |
| input | input_pair, cap_input, pseudo_res | M1/M2 with C_G from the inputs and C_F1/C_F2 from the opposite outputs; the floating gates held on VB1 |
| VB1 replica | rep_m1, tail_res | a copy of M1 at its current density, diode-connected, on a long triode nMOS that stands in for the tail's drain-source voltage (S4) |
| first-stage load | load_pair, cross_pair, pseudo_res, rep_m3 | M5/M6 diodes and the cross-coupled M3/M4, whose gates are coupled through C_F3/C_F4 and held on the VB3 replica |
| output | out_n, out_p, cap_output, pseudo_res, diode_n | M7/M8 and M9/M10, all four gates quasi-floating: coupled from VO1/VO2 through C_G5/C_G6 and C_G9/C_G10, held at DC on VB7 and on the DC loop's nodes VB9P and VB9N |
| DC loop of the outputs | cm_pair, cm_n, rep_m9 | a bulk-driven pMOS pair with halves whose wells are SNP, SNN (joined to OUTP, OUTN) and VCM; each output half's current, copied twice, pulls its node VB9P or VB9N down against twice half the reference half's current, copied through the diode of rep_m9: an active load, whose nodes set M9/M10 together (common mode) and apart (differential DC) |

- M9/M10 do not take their gates from VO1/VO2. A gate on VO1 would copy M5 (L = 0.35 um, for B1) at another length, and F1 showed that the ratio moves 45 % across corners. Their gates are coupled from VO1/VO2 instead, so the stage stays class AB above the QFG corner.
- The one pair that senses the outputs serves both loops that case S1 asked for. Its halves act on M9 and M10 separately, so a differential error moves them apart and a common-mode error moves them together. No diode return sets the outputs' common mode against the loop. The correction reaches the gates through the pseudo-resistors, so it acts below the QFG corner only.
- The wells hang on the outputs and on VCM, which are driven nodes, so their junction current flows into those nodes and not through a pseudo-resistor (S2). The wells of the output halves are the pins SNP and SNN, joined to OUTP and OUTN outside the block, so that loop_cm can break the loop there.
- The first stage carries no common-mode current, so the ratio of O5 does not move with the loop.
- C_G9/C_G10 (600 fF) take the place of the sense capacitors in cap_output, which the well sensing does not need. The block holds 152 units of 50 fF.

## Figures on the schematic

From `signoff run signoff/qfg_ota_sky130.toml --only spec` on the schematic view (every bench at every corner of the locked limits, IBIAS 3 uA, 2 pF on each output, gmin 1e-18 S in every deck):

| corner | idd (uA) | OUTP (V) | output common mode against VCM (mV) | gain_db | ugf (MHz) | pm (deg) | fs_loop | cm_pm_deg |
|---|---|---|---|---|---|---|---|---|
| tt | 48.0 | 0.386 | -14.0 | 40.8 | 6.84 | 47.2 | 0.590 | 114.3 |
| ss_hot | 47.6 | 0.366 | -13.6 | 40.6 | 5.60 | 49.9 | 0.592 | 106.7 |
| ff_hot | 52.6 | 0.396 | -24.4 | 28.3 | 4.48 | 68.8 | 0.198 | 97.9 |
| ss_cold | 9.7 | 0.145 | -235 | -22.3 (no crossing) | | | | |
| ff_cold | 27.0 | 0.024 | -396 | -79.8 (no crossing) | | | | |
| sf_cold | 6.6 | 0.161 | -219 | -16.2 (no crossing) | | | | |
| fs_cold | 19.7 | 0.000 (OUTN 0.670) | -45 | 23.5 | 3.29 | 80.2 | 0.091 | 93.0 |

- At tt, ss_hot and ff_hot the outputs sit within 25 mV of VCM (the first cut: -28, -9 and +102 mV). The unity-gain frequency meets its row at tt and ss_hot; the gain (40.8 dB at tt against 55) and the phase margin (47 degrees against 55) do not.
- At ff_hot the gain falls to 28.3 dB. The pMOS at L = 0.35 um leaks so much there that M5 carries its current at a VSG of 65 mV, VO1 sits at 0.775 V and fs_loop falls to 0.2 (Where the gain goes).
- At every -40 C corner the operating point is not found: ngspice's gmin and source stepping fail, and its transient fallback leaves the floating gates where the ramp put them, so the figures of those rows (fs_cold's crossing among them, with its outputs on the rails) describe no settled circuit. The pseudo-resistors are near 1e16 to 1e18 ohm at -40 C (F8). In the same runs the pMOS bias diodes need 0.65 to 0.7 V at ss_cold, which leaves the nMOS copies below them under 0.1 V (F7). Both stand in `signoff/pending`.
- idd stays under 60 uA at every corner (52.6 uA at ff_hot). The active load took 3 uA of floor current out and put 0.75 uA into the diode of rep_m9.

## The loop against the open-loop bench

`signoff sim signoff/qfg_ota_sky130.toml loop_dm --corner tt --schematic` and the same for `open_loop` (inputs driven in antiphase, no feedback). `loop_dm` is a unity-gain loop with the double-injection probe in both wires, T = (Tv Ti - 1)/(Tv + Ti + 2). The probe's formula was checked on a single loop of known return ratio (a VCVS of -100 with 1 kohm out into 10 kohm, T = 90.91 by hand and 90.91 from the probe).

| corner | gain, loop_dm (dB) | gain, open loop (dB) | crossover, loop_dm (MHz) | crossover, open loop (MHz) | pm, loop_dm | pm, open loop |
|---|---|---|---|---|---|---|
| tt | 40.817 | 40.816 | 6.84 | 6.95 | 47.2 | 48.0 |
| ss_hot | 40.633 | 40.633 | 5.60 | 5.68 | 49.9 | 50.7 |
| ff_hot | 28.349 | 28.439 | 4.48 | 4.61 | 68.8 | 68.6 |

The gain agrees within 0.1 dB and the crossover within 3 %, inside the 1 dB and 10 % asked. The first cut agreed as closely (41.893 against 41.890 dB and 6.83 against 6.95 MHz at tt). The inputs of the OTA are the C_G plates, so with OUTP on INN the feedback factor is one.

## Where the gain goes, and six trials (first cut)

The open-loop bench at tt on the first cut, with the differential signal read at 1 kHz at each node (a copy of its deck with more prints, run by hand): 1 V between the inputs gives 1.01 V between FG1 and FG2 (C_G/C_T with the positive feedback of C_F1/C_F2), 3.66 V between VO1 and VO2, 1.08 V between FG7 and FG8, 2.60 V between FG9 and FG10, and 124 V between the outputs (41.9 dB). The gates of M7/M8 see only 0.30 of VO1 - VO2: C_G5/C_G6 (300 fF) are small beside the gate capacitance of M7 (16/2 um a side), where C_G9/C_G10 give 0.71.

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

At tt the bench and the sizing code (`sizing/sizes/budgets.md`, first-stage ratio at tt) agree within 0.4 %; the sizing code counts gm5 alone in the denominator and the bench counts the output conductances beside it. At ff_hot the schematic's operating point is not the sizing code's (M5 at a VSG of 65 mV, VO1 at 0.775 V), and the ratio falls with it. The active load left fs_loop as it was (0.590 at tt in both passes).

The fault of this step doubles C_F1/C_F2. Run on a copy of the first cut's schematic view with the two C_F devices of cap_input repeated (`signoff sim` through a temporary configuration, not committed):

| corner | fs_loop | gain_db | ugf (MHz) | pm (deg) |
|---|---|---|---|---|
| tt | 0.720 (0.590 as drawn) | 44.56 (41.89) | 6.66 (6.83) | 47.2 (47.2) |
| ss_hot | 0.717 | 44.23 (41.71) | 5.44 (5.60) | 50.4 (50.0) |
| ff_hot | 0.263 (0.198) | 27.64 (27.53) | 4.32 (4.47) | 70.3 (69.4) |

The ratio rises past the sizing code's bound of 0.7 at tt and ss_hot, but no locked row reads that bound: fs_loop gates only mc_yield's pass, at 1, and gain_dm already fails as drawn. The fault therefore stays in `signoff/pending` with these figures rather than as a `[[fault]]` entry whose row would fail with or without it.

## The DC loop

The outputs have no DC path from the floating gates, so the DC loop alone sets them. The first cut copied each output half's current into a diode-connected replica of M9 above a floor from bias_n. A diode has a low resistance, so the loop gain was the bulk pair's small transconductance times that resistance: 2.9 dB at tt, below 0 dB at ff_hot. The loop balanced where the pair's halves carried whatever current the floors and mirrors asked for, and with the weak body effect each 1 % of current took about 3.4 mV between the wells.

The second pass takes the diodes and the floors out. rep_m9 is now a pMOS mirror: a diode R carries half the reference half's current (copied by G in cm_n) and A and B source twice that into VB9P and VB9N. cm_n pulls each node down with twice its output half's current. Each node is then a high-resistance node that balances where its half carries half the reference half's current, whatever the tail and the corner, and the pseudo-resistors carry its voltage to the gates of M9 and M10.

| figure | first cut | active load |
|---|---|---|
| loop gain at 1 uHz, tt / ff_hot (dB) | 2.9 / below 0 | 40.8 / 34.5 |
| output common mode against VCM, tt / ss_hot / ff_hot (mV) | -28 / -9 / +102 | -14.0 / -13.6 / -24.4 |
| offset sigma at tt, 40 samples (mV) | 38.9 | 30.3 |
| output common mode over the same samples (mV) | -233 to +108 | -72 to +39 |
| idd at ff_hot (uA) | 54.8 | 52.6 |

Before the change it ran as a trial on a copy of the first cut's view, with the floors sent to VDD instead of removed (offset sigma 25.6 mV); the committed cells give 30.3 mV. The cells changed on both kits: bias_n (the floors E and F became dummies), cm_n (G added) and rep_m9 (one mirror of ten units in place of two diode replicas). DRC and LVS pass on both kits (`signoff run ... --only drc,lvs,rebuilt`).

### What is left of the offset, and five trials

The offset is now the loop's own mismatch: the error pair's, divided by the body factor (gmbs/gm is 0.27 for a unit at tt), and the mirrors' in cm_n and rep_m9. Trials on copies of the committed view, scaling W and L of the named cells (not committed; 40 samples at tt for the offset, and `op` and `loop_cm` at tt and ff_hot):

| trial | offset sigma (mV) | common mode at tt / ff_hot (mV) | loop gain at tt / ff_hot (dB) |
|---|---|---|---|
| as committed | 30.3 | -14.0 / -24.4 | 40.8 / 34.5 |
| cm_pair W x 4 | 21.9 | -11.2 / -25.6 | 42.5 / 33.8 |
| cm_pair W x 4, L x 2 | 21.1 | -11.1 / -21.1 | 42.7 / 35.6 |
| the same, cm_n and rep_m9 W x 2, L x 2 | 11.5 | -1.9 / -2.0 | 47.9 / 42.7 |
| cm_pair W x 4, L x 2; cm_n and rep_m9 W x 4, L x 4 | 7.4 | -1.4 / -1.5 | 53.4 / 48.5 |
| cm_pair W x 8, L x 4; cm_n and rep_m9 W x 4, L x 4 | 5.4 | -1.4 / -1.3 | 53.8 / 49.6 |

The mirrors weigh as much as the pair. The last trial comes within 1.4 mV of the row, with 6,530 um2 of gate area in the loop's three cells (cm_n alone 72 units of 16/4 um), 18 times the 368 um2 of today's (whose drawn cells take 6,760 um2). The next pass sizes the loop in the sizing code with fewer, larger mirror units at a lower gm/ID, where a current mirror matches better for the same area.

## The common-mode loop

The wells of the DC loop's error pair are the block's pins SNP and SNN, which every bench joins to OUTP and OUTN (a user of the block does the same). `benches/qfg_ota/loop_cm.sp` puts the balanced probe of loop_dm in those two wires, between the outputs, which are this OTA's sense node, and the wells, and injects in phase in both, so that it opens the common-mode loop and leaves the differential one closed. From `signoff run signoff/qfg_ota_sky130.toml --only spec`:

| corner | cm_dc_db (|T| at 1 uHz) | crossover | cm_pm_deg |
|---|---|---|---|
| tt | 40.8 | 0.485 Hz | 114.3 |
| ss_hot | 41.1 | 175 Hz | 106.7 |
| ff_hot | 34.5 | 364 Hz | 97.9 |
| ss_cold, ff_cold, sf_cold | below 0 dB, no operating point (F8) | none | |
| fs_cold | 47.2, no operating point (F8) | 0.4 mHz | 93.0 |

The loop acts through the pseudo-resistors of M9/M10, so its crossover moves with them, from below 1 Hz at tt to hundreds of Hz at 85 C. The first cut's loop read 2.9 dB at tt, crossed at 2.36 mHz with 134.4 degrees, and had no crossing at ff_hot.

Hand estimate at tt, from the devices' small-signal values of an operating point on the schematic (the loop_cm deck of that run with `@m...[gm]`, `[gmbs]`, `[gds]`, `[gbd]` and `[cgg]` printed, run by hand):

- A common-mode step on both wells changes each unit of the output halves by gmbs (0.515 uS a unit) less its share of the tail, which the fixed tail spreads over all sixteen units: each output half (four units) moves by 2 gmbs and the reference half (eight units) by -4 gmbs.
- At VB9P, cm_n pulls down with twice the output half's change, 4 gmbs, and rep_m9 sources the reference half's change (half of it copied by G, twice that by A), -4 gmbs: 8 gmbs = 4.12 uS in all.
- VB9P is loaded by the output conductance of four rep_m9 units (0.111 uS each) and sixteen cm_n copies (0.037 uS each), 1.04 uS, so it moves 3.96 V a volt.
- Sixteen M9 units (10.1 uS each) drive the output against four M7 units (0.375 uS each) and sixteen M9 units (0.216 uS each): 32.6 V a volt. T0 = 129 (42.2 dB), against 40.8 dB from the probe.
- The pole is that of FG9. The four pseudo-resistor devices on it conduct 4 (gbd + gds) = 1.42e-14 S, almost all through their drain junctions (gbd 3.52e-15 S a device against a channel gds of 2.1e-17 S at a VSG of -0.49 V), across C_G9 plus the gates of M9 and of the pseudo-resistors, 0.80 pF: f_p = 2.80 mHz. A single pseudo-resistor device with 0.785 pF alone, on the same models, has its pole at 2.87 mHz, as 4 (gbd + gds)/(2 pi C) gives.
- One pole puts the crossover at T0 f_p = 0.36 Hz, against 0.485 Hz from the probe (0.74 times).

The bench's logic is tested on a stand-in with a common-mode loop of 20 dB and a pole at 1 Hz (`tests/test_benches.py`): it reads 20.0 dB, a crossover within 1 % of the hand 9.95 Hz and a margin of 95.7 degrees, and a loop of 0.9 gives no crossover and a void run.

## Offset

`benches/qfg_ota/offset.sp`, from `signoff run signoff/qfg_ota_sky130.toml --only spec` (40 fixed-seed mismatch samples at tt, the row offset_sigma).

The architecture's bench injects current into FG1 and FG2 until the differential output is zero and refers the gate difference to the input by C_T/C_G. On this schematic that servo has nothing to null. Every gate of the OTA is quasi-floating, so at DC no path runs from the floating gates to the outputs: in a trial of the servo at tt on the first cut (run by hand on the deck of `signoff sim ... offset`, not a bench), 1 fA into FG1 moved FG1 - FG2 by 4.8 mV and the output difference by under 20 uV. In a capacitive feedback loop the block alone sets the output at DC, so the offset that the loop sees is the output difference that the DC loop leaves, and with a feedback factor of one the input-referred offset equals it. The bench therefore wires the OTA in unity gain, as loop_dm does, and prints V(OUTP) - V(OUTN) as offset_mv. The method stands in `signoff/pending` as a departure from the architecture.

| run | offset_mv | V(VO1) - V(VO2) (mV) | output common mode against VCM (mV) |
|---|---|---|---|
| tt, no mismatch | 0.001 (first cut) | 0.000 | -14.0 |
| tt, 40 samples | -61.9 to +64.2, sigma 30.3 | -9.5 to +9.1, sigma 3.9 | -71.6 to +38.9, sigma 26.2 |
| tt, 40 samples, first cut | -79.1 to +88.4, sigma 38.9 | -9.5 to +9.2, sigma 3.9 | -232.8 to +108.4, sigma 79.2 |

The row asks for 4 mV sigma. The first stage's own offset (3.9 mV sigma at VO1/VO2) stays in the first stage; the output difference is the DC loop's (F9 of the review table, and The DC loop above).

The bench's logic is tested on stand-in OTAs of known offset (`tests/test_benches.py`): output shifts of +2 and -1 mV give +3.000 mV, and the reverse gives -3.000 mV.

## Yield

The bench mc_yield runs `benches/qfg_ota/loop_dm.sp` once per sample and reads its pass figure: 1 when the loop gain at 1 kHz meets gain_dm with the negative-feedback sign, the crossover meets ugf_dm and pm_dm, fs_loop is at most 1, and each output sits at least 0.1 V from each rail (about 2/(gm/ID) of the output devices). A sample whose loop never crosses 0 dB gives pass = 0 and no ugf_mhz or pm_deg, which the bench lists in may_fail (O3).

From `signoff run signoff/qfg_ota_sky130.toml --only spec` (40 samples at each of ss_hot and ss_cold):

| corner | pass, mean | gain_db | ugf (MHz) | pm (deg) | fs_loop | OUTP (V) |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 38.8 to 44.1 | 5.35 to 5.97 | 47.1 to 55.2 | 0.54 to 0.70 | 0.31 to 0.43 |
| ss_cold | 0 | -86.7 to -20.9, no crossing (F8) | | | | 0.00 to 0.18 |

Every sample at ss_hot misses gain_dm, and most miss pm_dm. `tests/test_benches.py` runs the deck on stand-in OTAs: a loop of -6 dB at every frequency gives pass = 0 with no error (O3), and gain, crossover, phase margin, fs_loop and each output's distance from each rail are set just past their limits on either side, with OUTP and OUTN out of range in turn. The stand-in of 80 dB with a pole at 995 Hz reads 76.97 dB at 1 kHz, the hand value, and a crossover within 3 % of 9.95 MHz. The same tests found that loop_dm printed a positive gain for a loop of the positive-feedback sign below 0 dB; it now prints the negative of the magnitude in dB whenever the sign is positive feedback.

## Not built or not run

- The C_F fault as a `[[fault]]` entry. No locked row fails when C_F1/C_F2 are doubled (see The first stage's positive feedback), so the fault stands in `signoff/pending` with its figures.
- The sizing code still assumes M11/M12 floor currents in the first stage, which this schematic does not have.
- The sizing code does not size the DC loop (cm_pair, cm_n, rep_m9) or count its gain and mismatch; its cells follow the first cut's ratios by hand.
- An operating point at any -40 C corner (F8), and so every figure there.
- The OTA's layout, extraction and every row after extraction.
- The benches cmrr, psrr, noise, slew and icmr.
