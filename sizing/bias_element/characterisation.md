# Drawn bias elements and reference chain, extracted

The floating gates of the OTA are held by four element cells on each kit. Each holds an element of N units in series from the bias end VB to the floating gate, with every unit's gate on the replica node VG, and a replica of k diode-connected units on VG that carries I_PR from the reference chain (pr_ref_n and pr_ref_p). We took the extracted netlists of all six cells on both kits and ran device A of every element from -0.3 to +0.3 V at three sections and three temperatures, and the joined chain at the seven corners of the locked limits. `characterise.py` runs the decks `<kit>/char_sweep.spice` and `<kit>/char_chain.spice`, writes `characterisation.csv` and prints the tables below.

The elements as drawn, from `sizing/sizes/<kit>.toml` (`characterise.py` counts kind, L, N and k from the extracted devices and stops where they differ):

| kit | cell | gates | kind | L (um) | N | k | i_pr_tt_a (A) | VB at tt (V) |
|---|---|---|---|---|---|---|---|---|
| sky130A | pr_m1 | FG1, FG2 | p | 10 | 4 | 8 | 3.56e-12 | 0.5625 |
| sky130A | pr_m3 | FG3, FG4 | n | 20 | 2 | 1 | 1.82e-12 | 0.3902 |
| sky130A | pr_m7 | FG7, FG8 | p | 10 | 8 | 8 | 3.56e-12 | 0.5611 |
| sky130A | pr_m9 | FG9 or FG10 | p | 20 | 8 | 8 | 3.55e-12 | 0.3504 |
| ihp-sg13g2 | pr_m1 | FG1, FG2 | p | 20 | 4 | 1 | 1.92e-11 | 0.3978 |
| ihp-sg13g2 | pr_m3 | FG3, FG4 | p | 20 | 4 | 1 | 1.93e-11 | 0.4134 |
| ihp-sg13g2 | pr_m7 | FG7, FG8 | p | 10 | 2 | 1 | 1.88e-11 | 0.3108 |
| ihp-sg13g2 | pr_m9 | FG9 or FG10 | p | 20 | 8 | 1 | 9.45e-12 | 0.3668 |

The nMOS kind is drawn only on sky130A (pr_m3). VB is `Elements.gate_point(gate, "tt")[0]` of `sizing/elements.py` with the real tables of this folder.

## Setup

- The netlists come from `signoff extract signoff/qfg_ota_sky130.toml pr_m1 pr_m3 pr_m7 pr_m9 pr_ref_n pr_ref_p --to /tmp/baytiler-bias-char/extracted/sky130A --out /tmp/baytiler-bias-char/extract-log/sky130A` and the same with `signoff/qfg_ota_ihp.toml` and `ihp-sg13g2`. They were run on the GDS under `build/<kit>/` of the cells of commit 66d41f6, after both sign-off runs had ended. `--out` is needed, because its default `build/signoff/<config>/` is emptied first and holds the sign-off's own logs. `characterise.py` stops where a GDS is newer than its extracted netlist.
- As in `sizing/pseudo_res`, every wire is merged into its net and the wire capacitors are left out. At tt, 27 C and ff, 85 C every element also ran with its wires, and R and r agree within 0.015% (runs `sweep/<kit>_<cell>_wired_<section>_<temp>`).
- VB is the node of reference in the sweep deck and VSS sits at -VB. This is the circuit with VB at its bias end and VSS at 0, with smaller node voltages. The replica is fed by an ideal i_pr_tt_a, sunk from VG for the pMOS kind and sourced into VG from VDD, 0.76 V above VSS, for the nMOS kind. FGB is held on VB.
- Device A is stepped from -0.3 to +0.3 V in 1 mV steps. Each step is an operating point of its own, tried in four ways. The first three are those of `element.spice`, and the fourth is source stepping alone in 30 steps. We first used a dc sweep, but on ihp-sg13g2 its first point failed in every way for pr_m9 at several corners where op converged at every point.
- Every deck sets `gmin=1e-30 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10`, and `optran` with a zero step, so no run falls back on a transient operating point. `characterise.py` fails a run whose log holds `Transient op`, and none does. abstol is 1e-24 A in the sky130A sweeps, 1e-18 A in the sky130A chain (as `mirror.spice`, for the free nodes at -40 C) and 1e-14 A on ihp-sg13g2.
- R is V/I at -0.1 and +0.1 V. r is the inverse of the least-squares slope over 5 mV either side, as in the old study. I is the current into pin FGA.
- A sweep is below resolution where it reads an exact zero away from 0 V, as in the old study, or where its r at 0 V is more than 20% from 1/g_ac. g_ac is the real part of the admittance at 1 mHz from an AC run at 0 V in the same deck, which replaces the unit parts of the old study. No run is below resolution. r g_ac lies between 0.985 and 0.999 in all 72 runs.
- The chain joins pr_ref_n and pr_ref_p on BD and CD (and DD on sky130A), with VSS as the node of reference, VDD at the corner's supply and IREF = 0.75 uA from an ideal source. Every output is held by a source 0.3 V from its rail. The outputs that sink a pMOS-kind replica (S1, S7, S9, S10 on sky130A and all five on ihp-sg13g2) sit 0.3 V above VSS. S3 on sky130A sources the nMOS-kind replica of pr_m3 and sits 0.3 V below VDD. The operating point is tried in the same four ways.
- `python3 sizing/bias_element/characterise.py` ran 102 ngspice runs in 759 s on four workers with one thread each, 2,945 s of ngspice summed. A sweep took 11 to 59 s on ihp-sg13g2 and 12 to 105 s on sky130A (the longest is `sweep/sky130A_pr_m7_wired_tt_27`), and a chain 0.5 to 6.5 s. Each extraction took about 13 s. `characterise.py report` reads the tables again from the run folders without running ngspice.
- Every run folder named below is under `/tmp/baytiler-bias-char`. The run of a sweep figure is `sweep/<kit>_<cell>_merged_<section>_<temp>`, and that of a chain figure `chain/<kit>_<corner>`. `characterisation.csv` names the run on every row.

## Convergence

- Four steps did not converge in any of the four ways, all on ihp-sg13g2 pr_m9 at -40 C on the forward branch. They are +197, +246 and +269 mV in `sweep/ihp-sg13g2_pr_m9_merged_tt_-40` and +298 mV in `sweep/ihp-sg13g2_pr_m9_merged_ss_-40`. No figure below uses those steps, so both runs give all their figures. The csv marks them with the failed steps in `status`.
- The chain on ihp-sg13g2 at ss_hot and ff_cold converged only in the fourth way. Every gmin stepping ended where PSP returns nan, and source stepping in 10 steps also failed there.
- On ihp-sg13g2, 21 of the 44 sweeps met a failed gmin stepping at some steps and converged there in a later way (pr_m9 most often, with 128 failed gmin steppings in `sweep/ihp-sg13g2_pr_m9_merged_ss_27`). No sky130A run met one, and every other chain corner converged in the first three ways.

## R and r of device A

r at 0 V (ohm).

| kit | cell | section | -40 C | 27 C | 85 C |
|---|---|---|---|---|---|
| sky130A | pr_m1 | tt | 2.07e11 | 1.96e11 | 1.53e10 |
| sky130A | pr_m1 | ss | 2.24e11 | 2.52e11 | 8.92e10 |
| sky130A | pr_m1 | ff | 1.93e11 | 3.59e10 | 1.82e9 |
| sky130A | pr_m3 | tt | 2.42e10 | 2.81e10 | 3.82e10 |
| sky130A | pr_m3 | ss | 2.45e10 | 2.84e10 | 3.86e10 |
| sky130A | pr_m3 | ff | 2.4e10 | 2.78e10 | 3.77e10 |
| sky130A | pr_m7 | tt | 4.15e11 | 3.9e11 | 2.62e10 |
| sky130A | pr_m7 | ss | 4.48e11 | 5.02e11 | 1.04e11 |
| sky130A | pr_m7 | ff | 3.85e11 | 7.17e10 | 3.57e9 |
| sky130A | pr_m9 | tt | 3.79e11 | 4.22e11 | 4.63e10 |
| sky130A | pr_m9 | ss | 3.91e11 | 4.57e11 | 1.32e11 |
| sky130A | pr_m9 | ff | 3.68e11 | 1.39e11 | 7.34e9 |
| ihp-sg13g2 | pr_m1 | tt | 4.19e9 | 5.4e9 | 6.18e9 |
| ihp-sg13g2 | pr_m1 | ss | 4.17e9 | 5.37e9 | 6.24e9 |
| ihp-sg13g2 | pr_m1 | ff | 4.26e9 | 5.48e9 | 5.45e9 |
| ihp-sg13g2 | pr_m3 | tt | 4.17e9 | 5.37e9 | 6.15e9 |
| ihp-sg13g2 | pr_m3 | ss | 4.15e9 | 5.34e9 | 6.21e9 |
| ihp-sg13g2 | pr_m3 | ff | 4.24e9 | 5.45e9 | 5.43e9 |
| ihp-sg13g2 | pr_m7 | tt | 2.12e9 | 2.74e9 | 3.15e9 |
| ihp-sg13g2 | pr_m7 | ss | 2.12e9 | 2.73e9 | 3.25e9 |
| ihp-sg13g2 | pr_m7 | ff | 2.14e9 | 2.74e9 | 2.4e9 |
| ihp-sg13g2 | pr_m9 | tt | 1.69e10 | 2.17e10 | 1.94e10 |
| ihp-sg13g2 | pr_m9 | ss | 1.68e10 | 2.16e10 | 2.04e10 |
| ihp-sg13g2 | pr_m9 | ff | 1.73e10 | 2.16e10 | 1.49e10 |

R at -0.1 V and at +0.1 V (ohm). For the pMOS kind +0.1 V is the forward branch (FGA above VB is the source), for the nMOS kind -0.1 V.

| kit | cell | section | -40 C | 27 C | 85 C |
|---|---|---|---|---|---|
| sky130A | pr_m1 | tt | 9.29e11 and 1.51e10 | 7.21e11 and 2.3e10 | 4.72e10 and 3.08e9 |
| sky130A | pr_m1 | ss | 9.85e11 and 1.58e10 | 9.16e11 and 2.86e10 | 2.72e11 and 1.61e10 |
| sky130A | pr_m1 | ff | 8.77e11 and 1.45e10 | 1.31e11 and 5.17e9 | 5.35e9 and 4.96e8 |
| sky130A | pr_m3 | tt | 1.35e9 and 1.17e11 | 2.98e9 and 1.09e11 | 6.35e9 and 6.79e10 |
| sky130A | pr_m3 | ss | 1.39e9 and 1.18e11 | 3.04e9 and 1.1e11 | 6.46e9 and 6.82e10 |
| sky130A | pr_m3 | ff | 1.32e9 and 1.16e11 | 2.93e9 and 1.08e11 | 6.22e9 and 6.74e10 |
| sky130A | pr_m7 | tt | 1.87e12 and 2.95e10 | 1.43e12 and 4.51e10 | 7.93e10 and 5.28e9 |
| sky130A | pr_m7 | ss | 2e12 and 3.11e10 | 1.83e12 and 5.65e10 | 3.14e11 and 2e10 |
| sky130A | pr_m7 | ff | 1.75e12 and 2.81e10 | 2.58e11 and 1e10 | 1.02e10 and 9.44e8 |
| sky130A | pr_m9 | tt | 1.7e12 and 3.12e10 | 1.55e12 and 5.17e10 | 1.4e11 and 9.5e9 |
| sky130A | pr_m9 | ss | 1.75e12 and 3.16e10 | 1.67e12 and 5.53e10 | 4.01e11 and 2.58e10 |
| sky130A | pr_m9 | ff | 1.66e12 and 3.09e10 | 5.02e11 and 1.95e10 | 2.11e10 and 1.92e9 |
| ihp-sg13g2 | pr_m1 | tt | 2.12e10 and 2.52e8 | 2.15e10 and 5.61e8 | 2.03e10 and 9.46e8 |
| ihp-sg13g2 | pr_m1 | ss | 2.09e10 and 2.49e8 | 2.12e10 and 5.53e8 | 2.04e10 and 9.45e8 |
| ihp-sg13g2 | pr_m1 | ff | 2.19e10 and 2.56e8 | 2.21e10 and 5.77e8 | 1.79e10 and 8.56e8 |
| ihp-sg13g2 | pr_m3 | tt | 2.11e10 and 2.51e8 | 2.14e10 and 5.58e8 | 2.02e10 and 9.42e8 |
| ihp-sg13g2 | pr_m3 | ss | 2.08e10 and 2.49e8 | 2.11e10 and 5.5e8 | 2.03e10 and 9.41e8 |
| ihp-sg13g2 | pr_m3 | ff | 2.17e10 and 2.55e8 | 2.2e10 and 5.74e8 | 1.78e10 and 8.53e8 |
| ihp-sg13g2 | pr_m7 | tt | 1.07e10 and 1.02e8 | 1.08e10 and 2.54e8 | 1.04e10 and 4.44e8 |
| ihp-sg13g2 | pr_m7 | ss | 1.06e10 and 1.02e8 | 1.07e10 and 2.53e8 | 1.08e10 and 4.58e8 |
| ihp-sg13g2 | pr_m7 | ff | 1.08e10 and 1.03e8 | 1.08e10 and 2.55e8 | 7.94e9 and 3.44e8 |
| ihp-sg13g2 | pr_m9 | tt | 9.18e10 and 9.48e8 | 9.32e10 and 2.2e9 | 5.93e10 and 3.38e9 |
| ihp-sg13g2 | pr_m9 | ss | 8.69e10 and 9.08e8 | 8.82e10 and 2.12e9 | 6.12e10 and 3.43e9 |
| ihp-sg13g2 | pr_m9 | ff | 1.06e11 and 9.97e8 | 1.02e11 and 2.35e9 | 4.6e10 and 2.7e9 |

Current into FGA at 0 V (A), with the replica gate VG - VB in mV in parentheses.

| kit | cell | section | -40 C | 27 C | 85 C |
|---|---|---|---|---|---|
| sky130A | pr_m1 | tt | 0 (-221) | 0 (-44) | 0 (-2) |
| sky130A | pr_m1 | ss | 0 (-318) | 0 (-140) | 0 (-18) |
| sky130A | pr_m1 | ff | 0 (-125) | 0 (-4) | 0 (-0) |
| sky130A | pr_m3 | tt | 4.19e-20 (+331) | 1.69e-15 (+237) | 7.46e-13 (+148) |
| sky130A | pr_m3 | ss | 4.19e-20 (+358) | 1.69e-15 (+266) | 7.46e-13 (+177) |
| sky130A | pr_m3 | ff | 4.19e-20 (+304) | 1.69e-15 (+210) | 7.46e-13 (+119) |
| sky130A | pr_m7 | tt | 0 (-221) | 0 (-44) | 0 (-2) |
| sky130A | pr_m7 | ss | 0 (-318) | 0 (-140) | 0 (-18) |
| sky130A | pr_m7 | ff | 0 (-125) | 0 (-4) | 0 (-0) |
| sky130A | pr_m9 | tt | 0 (-250) | 0 (-72) | 0 (-4) |
| sky130A | pr_m9 | ss | 0 (-350) | 0 (-176) | 0 (-35) |
| sky130A | pr_m9 | ff | 0 (-150) | 0 (-9) | 0 (-0) |
| ihp-sg13g2 | pr_m1 | tt | 6.76e-14 (-261) | 7.64e-14 (-190) | 6.92e-14 (-119) |
| ihp-sg13g2 | pr_m1 | ss | 3.24e-14 (-316) | 3.25e-14 (-247) | 2.94e-14 (-176) |
| ihp-sg13g2 | pr_m1 | ff | 1.53e-13 (-198) | 1.73e-13 (-126) | 1.32e-13 (-59) |
| ihp-sg13g2 | pr_m3 | tt | 6.77e-14 (-261) | 7.66e-14 (-191) | 6.94e-14 (-119) |
| ihp-sg13g2 | pr_m3 | ss | 3.25e-14 (-317) | 3.26e-14 (-247) | 2.95e-14 (-176) |
| ihp-sg13g2 | pr_m3 | ff | 1.53e-13 (-198) | 1.73e-13 (-126) | 1.33e-13 (-60) |
| ihp-sg13g2 | pr_m7 | tt | 2.35e-14 (-245) | 2.64e-14 (-169) | 2.19e-14 (-94) |
| ihp-sg13g2 | pr_m7 | ss | 8.97e-15 (-300) | 9.83e-15 (-225) | 8.97e-15 (-150) |
| ihp-sg13g2 | pr_m7 | ff | 6.17e-14 (-182) | 6.32e-14 (-105) | 3.76e-14 (-40) |
| ihp-sg13g2 | pr_m9 | tt | 1.04e-13 (-244) | 1.15e-13 (-168) | 8.87e-14 (-93) |
| ihp-sg13g2 | pr_m9 | ss | 4.42e-14 (-300) | 4.59e-14 (-225) | 3.81e-14 (-149) |
| ihp-sg13g2 | pr_m9 | ff | 2.54e-13 (-180) | 2.6e-13 (-104) | 1.5e-13 (-39) |

- Every sweep runs the replica at i_pr_tt_a. At ss, ff and away from 27 C the chain gives another I_PR (next sections), so these figures show the element at its tt current, not as it sits in the OTA at that corner.
- On sky130A the pMOS kind keeps r within 17% from -40 to 27 C at tt and ss. At 85 C the units' own leakage at VSG = 0 exceeds I_PR/k of about 4.4e-13 A, the replica gate sits within 35 mV of VB (within 0.4 mV at ff) and r falls to that leakage. pr_m1 reads 1.82e9 ohm at ff, 85 C, 108 times less than at tt, 27 C.
- The sky130A pMOS kind has no current at 0 V (below 1e-100 A), because its model has no gate current.
- The sky130A nMOS kind (pr_m3) carries 7.46e-13 A into FGA at 85 C from the drain junction of its FG end to the substrate, at every section. With nothing else on it, the floating gate then rests 20.5 mV below VB (20.3 to 20.7 mV over the sections), where r is 2.0e10 ohm. At 27 C and below it rests within 0.05 mV of VB.
- On ihp-sg13g2 the gates of the element draw current from FGA through the oxide, so 9e-15 to 2.6e-13 A flows into FGA at 0 V. The floating gate rests 0 to 6.3 mV below VB (next table), against 75 to 175 mV above it with the old pseudo-resistor.
- On ihp-sg13g2 the same gate current moves the replica gate along the forward branch. In `sweep/ihp-sg13g2_pr_m1_merged_tt_27` VG - VB rises from -190.5 mV at 0 V to -140.8 mV at +0.3 V.

Rest point on ihp-sg13g2 (mV from VB, where the current into FGA is zero) and r there (ohm).

| cell | section | -40 C | 27 C | 85 C |
|---|---|---|---|---|
| pr_m1 | tt | -0.3, 4.19e9 | -0.4, 5.4e9 | -0.4, 6.18e9 |
| pr_m1 | ss | -0.1, 4.17e9 | -0.2, 5.37e9 | -0.2, 6.24e9 |
| pr_m1 | ff | -0.7, 4.47e9 | -1.0, 5.69e9 | -0.7, 5.62e9 |
| pr_m3 | tt | -0.3, 4.17e9 | -0.4, 5.37e9 | -0.4, 6.15e9 |
| pr_m3 | ss | -0.1, 4.15e9 | -0.2, 5.34e9 | -0.2, 6.21e9 |
| pr_m3 | ff | -0.7, 4.45e9 | -1.0, 5.66e9 | -0.7, 5.6e9 |
| pr_m7 | tt | -0.1, 2.12e9 | -0.1, 2.74e9 | -0.1, 3.15e9 |
| pr_m7 | ss | -0.0, 2.12e9 | -0.0, 2.73e9 | -0.0, 3.25e9 |
| pr_m7 | ff | -0.1, 2.14e9 | -0.2, 2.74e9 | -0.1, 2.4e9 |
| pr_m9 | tt | -1.9, 1.86e10 | -2.6, 2.43e10 | -1.8, 2.05e10 |
| pr_m9 | ss | -0.8, 1.76e10 | -1.0, 2.25e10 | -0.8, 2.1e10 |
| pr_m9 | ff | -5.0, 2.2e10 | -6.3, 2.7e10 | -2.3, 1.58e10 |

r at the rest point is at most 1.27 times r at 0 V (pr_m9, ff, -40 C).

## r at 0 V against N k UT / I_PR

At tt and 27 C (UT = 25.86 mV), with I_PR = i_pr_tt_a. The last column is g UT / I_unit of one unit (N = 1) from `elements.csv` at I_unit = I_PR/k, which shows how far the unit itself departs from the law at that current.

| kit | cell | kind | N | k | I_PR/k (A) | N k UT / I_PR (ohm) | r at 0 V (ohm) | r over hand | unit g UT / I_unit | run |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | pr_m1 | p | 4 | 8 | 4.45e-13 | 2.32e11 | 1.96e11 | 0.843 | 1.246 | sweep/sky130A_pr_m1_merged_tt_27 |
| sky130A | pr_m3 | n | 2 | 1 | 1.82e-12 | 2.84e10 | 2.81e10 | 0.989 | 0.985 | sweep/sky130A_pr_m3_merged_tt_27 |
| sky130A | pr_m7 | p | 8 | 8 | 4.45e-13 | 4.65e11 | 3.9e11 | 0.840 | 1.246 | sweep/sky130A_pr_m7_merged_tt_27 |
| sky130A | pr_m9 | p | 8 | 8 | 4.44e-13 | 4.66e11 | 4.22e11 | 0.905 | 1.127 | sweep/sky130A_pr_m9_merged_tt_27 |
| ihp-sg13g2 | pr_m1 | p | 4 | 1 | 1.92e-11 | 5.39e9 | 5.4e9 | 1.003 | 1.020 | sweep/ihp-sg13g2_pr_m1_merged_tt_27 |
| ihp-sg13g2 | pr_m3 | p | 4 | 1 | 1.93e-11 | 5.36e9 | 5.37e9 | 1.003 | 1.020 | sweep/ihp-sg13g2_pr_m3_merged_tt_27 |
| ihp-sg13g2 | pr_m7 | p | 2 | 1 | 1.88e-11 | 2.75e9 | 2.74e9 | 0.994 | 1.023 | sweep/ihp-sg13g2_pr_m7_merged_tt_27 |
| ihp-sg13g2 | pr_m9 | p | 8 | 1 | 9.45e-12 | 2.19e10 | 2.17e10 | 0.992 | 1.022 | sweep/ihp-sg13g2_pr_m9_merged_tt_27 |

- The cells of record are pr_m1 for the pMOS kind on both kits and pr_m3 for the nMOS kind on sky130A. They read 0.843 (sky130A, pMOS kind), 0.989 (sky130A, nMOS kind) and 1.003 (ihp-sg13g2, pMOS kind) of the hand figure, all within the 25% the issue asks. Every other cell is within it too.
- The sky130A pMOS kind reads 10 to 16% below the hand figure. Its replica units carry 4.45e-13 A each, below the band of 1e-11 to 3e-11 A where a 10 um unit follows I/UT within 5% (`results.md`). At this current the replica gate sits only 44 mV below VB, and the unit's own leakage at VSG = 0 adds to I_unit/UT (one unit reads 1.25 I_unit/UT in `elements.csv`). The element then conducts more than the law and r is lower. pr_m9 (L = 20 um) departs less, as its unit does (1.13).

## 1/r at 0 V against the sizing code's G

At tt and 27 C against G at tt that the sizing code computes for the drawn element (`Elements.figures` of `sizing/elements.py`, the figure that the per-gate tables of `sizing/sizes/budgets.md` print), from the unit-device tables at the chain's I_PR at tt. `characterise.py` calls the sizing code for it and stops where the code has no figure. The run's VB and I_PR agree with the code's to the digits printed.

| kit | cell | G at tt (S) | 1/r at 0 V (S) | ratio | g_ac / G | run |
|---|---|---|---|---|---|---|
| sky130A | pr_m1 | 5.36e-12 | 5.1e-12 | 0.951 | 0.946 | sweep/sky130A_pr_m1_merged_tt_27 |
| sky130A | pr_m3 | 3.46e-11 | 3.56e-11 | 1.027 | 1.015 | sweep/sky130A_pr_m3_merged_tt_27 |
| sky130A | pr_m7 | 2.7e-12 | 2.56e-12 | 0.950 | 0.946 | sweep/sky130A_pr_m7_merged_tt_27 |
| sky130A | pr_m9 | 2.44e-12 | 2.37e-12 | 0.973 | 0.969 | sweep/sky130A_pr_m9_merged_tt_27 |
| ihp-sg13g2 | pr_m1 | 1.88e-10 | 1.85e-10 | 0.982 | 0.978 | sweep/ihp-sg13g2_pr_m1_merged_tt_27 |
| ihp-sg13g2 | pr_m3 | 1.89e-10 | 1.86e-10 | 0.983 | 0.979 | sweep/ihp-sg13g2_pr_m3_merged_tt_27 |
| ihp-sg13g2 | pr_m7 | 3.72e-10 | 3.66e-10 | 0.983 | 0.978 | sweep/ihp-sg13g2_pr_m7_merged_tt_27 |
| ihp-sg13g2 | pr_m9 | 4.64e-11 | 4.61e-11 | 0.992 | 0.988 | sweep/ihp-sg13g2_pr_m9_merged_tt_27 |

The drawn elements give the sizing code's G within 5.0% on every cell. The tables' g is a secant over 1 mV, 1.9% above the tangent at 27 C, which accounts for part of the 1 to 5% by which the pMOS kind reads below G.

## Chain at the corners of the limits

Output current (A) of the joined chain, each output 0.3 V from its rail, with the ratio to the sizing code's I_PR of the same gate and corner (the I_PR column of `sizing/sizes/budgets.md`) in parentheses. S9 and S10 both compare with FG9, whose element FG10 shares.

sky130A (runs `chain/sky130A_<corner>`):

| corner | section, VDD, temp | S1 | S7 | S9 | S10 | S3 |
|---|---|---|---|---|---|---|
| tt | tt, 0.80 V, 27 C | 3.59e-12 (1.007) | 3.59e-12 (1.007) | 3.59e-12 (1.011) | 3.59e-12 (1.011) | 1.97e-12 (1.082) |
| ss_cold | ss, 0.76 V, -40 C | 3.23e-12 (0.998) | 3.23e-12 (0.998) | 3.23e-12 (1.024) | 3.23e-12 (1.024) | 1.59e-12 (1.012) |
| ss_hot | ss, 0.76 V, 85 C | 4.2e-12 (0.994) | 4.2e-12 (0.994) | 4.2e-12 (0.998) | 4.2e-12 (0.998) | 2.11e-12 (1.052) |
| ff_hot | ff, 0.84 V, 85 C | 4.77e-12 (0.988) | 4.77e-12 (0.988) | 4.77e-12 (0.988) | 4.77e-12 (0.988) | 3.78e-11 (1.035) |
| ff_cold | ff, 0.84 V, -40 C | 3.69e-12 (1.010) | 3.69e-12 (1.010) | 3.69e-12 (1.023) | 3.69e-12 (1.023) | 2.04e-12 (1.089) |
| sf_cold | sf, 0.76 V, -40 C | 3.46e-12 (0.987) | 3.46e-12 (0.988) | 3.46e-12 (1.000) | 3.46e-12 (1.000) | 1.72e-12 (0.977) |
| fs_cold | fs, 0.76 V, -40 C | 3.38e-12 (1.008) | 3.38e-12 (1.008) | 3.38e-12 (1.014) | 3.38e-12 (1.014) | 1.87e-12 (1.095) |

ihp-sg13g2 (runs `chain/ihp-sg13g2_<corner>`):

| corner | section, VDD, temp | S1 | S3 | S7 | S9 | S10 |
|---|---|---|---|---|---|---|
| tt | tt, 0.80 V, 27 C | 1.95e-11 (1.015) | 1.95e-11 (1.011) | 1.95e-11 (1.034) | 9.54e-12 (1.010) | 9.54e-12 (1.010) |
| ss_cold | ss, 0.76 V, -40 C | 5.66e-12 (1.028) | 5.66e-12 (1.053) | 5.66e-12 (1.050) | 2.76e-12 (1.032) | 2.76e-12 (1.032) |
| ss_hot | ss, 0.76 V, 85 C | 4.04e-11 (1.027) | 4.04e-11 (1.045) | 4.04e-11 (1.049) | 1.98e-11 (1.043) | 1.98e-11 (1.043) |
| ff_hot | ff, 0.84 V, 85 C | 5.43e-10 (1.064) | 5.43e-10 (0.999) | 5.43e-10 (1.076) | 2.67e-10 (0.999) | 2.67e-10 (0.999) |
| ff_cold | ff, 0.84 V, -40 C | 8.22e-12 (1.019) | 8.22e-12 (1.001) | 8.22e-12 (1.037) | 4.02e-12 (1.002) | 4.02e-12 (1.002) |
| sf_cold | sf, 0.76 V, -40 C | 5.79e-12 (1.019) | 5.79e-12 (1.042) | 5.79e-12 (1.039) | 2.82e-12 (1.031) | 2.82e-12 (1.031) |
| fs_cold | fs, 0.76 V, -40 C | 6.54e-12 (1.034) | 6.54e-12 (1.046) | 6.54e-12 (1.046) | 3.2e-12 (1.026) | 3.2e-12 (1.026) |
- The drawn chain gives the sizing code's I_PR within 0.977 to 1.095 on sky130A and 0.999 to 1.076 on ihp-sg13g2.
- The sizing code reads each output from `mirrors.csv` with its drain at the replica gate's distance from the rail (the headroom column of `budgets.md`), held within the table's 0.1 to 0.3 V. Where that is 0.3 V, as for S1 and S7 on sky130A at most corners, the ratio lies between 0.977 and 1.012. Where the sizing code read a lower drain, our 0.3 V gives more current, up to 9.5% (S3 on sky130A at fs_cold, read at 0.1 V). `characterise.py` prints that drain beside every ratio.
- The 0.3 V hold hides one miss of the design. On sky130A the sizing code puts the replica gate of FG9 0.259 V below VSS at ss_cold and 0.376 V below it at sf_cold (negative headroom in `budgets.md`), where no sink can hold it. There S9 and S10 would not carry the current in the table above.
- On ihp-sg13g2 the diode of stage C (node CD) sits 0 to 120 mV above VSS (10 mV at tt, 0.4 mV at ff_hot), because the nMOS unit leaks about 1e-11 A at VGS = 0. The outputs then copy mostly leakage, and I_PR at ff_hot is 28 times that at tt. `mirrors.csv` holds the same leakage, so the ratios do not show it.

## Area as drawn

Since commit 9bf279f the units of each series device stand side by side in stacks, with one diffusion, no contact between two gates and contacts at the two ends only (README.md, paragraph on `series`). `cells/make_bias_cells.py` keeps the smaller drawing of one mirrored row and two rows turned through half a turn. We read the areas as the bounding boxes of `build/<kit>/<cell>.gds` from `make cells` with KLayout, by a one-off script that is not committed. The figures before are those of commit 074d34a, where each unit is its own transistor, and the figures after are those of commit 4e34673. The after figures equal signoff's `<cell>.area_um2` in the runs `signoff run signoff/qfg_ota_sky130.toml --only drc,lvs,pex,rebuilt` and the same for `signoff/qfg_ota_ihp.toml` on that commit. pr_m9 counts twice, as the OTA places it.

| kit | cell | before (um) | before (um2) | after (um) | after (um2) |
|---|---|---|---|---|---|
| sky130A | pr_m1 | 120.920 x 21.680 | 2,622 | 116.540 x 19.280 | 2,247 |
| sky130A | pr_m3 | 310.520 x 26.480 | 8,223 | 297.380 x 19.280 | 5,733 |
| sky130A | pr_m7 | 170.520 x 26.480 | 4,515 | 157.380 x 19.280 | 3,034 |
| sky130A | pr_m9 (twice) | 220.920 x 21.080 | 2 x 4,657 | 214.350 x 17.480 | 2 x 3,747 |
| sky130A | pr_ref_n | 335.010 x 38.370 | 12,854 | 317.490 x 28.770 | 9,134 |
| sky130A | pr_ref_p | 120.920 x 21.080 | 2,549 | 114.350 x 17.480 | 1,999 |
| sky130A | total | | 40,077 | | 29,641 |
| ihp-sg13g2 | pr_m1 | 226.255 x 20.740 | 4,693 | 207.175 x 13.900 | 2,880 |
| ihp-sg13g2 | pr_m3 | 96.765 x 19.680 | 1,904 | 96.765 x 19.680 | 1,904 |
| ihp-sg13g2 | pr_m7 | 63.165 x 19.680 | 1,243 | 63.165 x 19.680 | 1,243 |
| ihp-sg13g2 | pr_m9 (twice) | 112.025 x 13.310 | 2 x 1,491 | 112.025 x 13.310 | 2 x 1,491 |
| ihp-sg13g2 | pr_ref_n | 202.125 x 25.380 | 5,130 | 193.485 x 20.820 | 4,028 |
| ihp-sg13g2 | pr_ref_p | 111.975 x 24.830 | 2,780 | 109.815 x 23.690 | 2,602 |
| ihp-sg13g2 | total | | 18,732 | | 15,639 |

- The saving is in height. The nets inside a stack take no track, so the channels hold fewer tracks. The width changes little, because a unit of 10 or 20 um in a stack saves only 0.99 um on sky130A (1.02 um on ihp-sg13g2), which is the contacts and gap of a single unit less the diffusion between two gates.
- On ihp-sg13g2 pr_m3, pr_m7 and pr_m9 keep their size. Their elements have two units in series, and a stack of two cannot be centred beside its pair (pr_m3, pr_m7) or with the replica of one unit in the middle (pr_m9). Their units stand apart, with the net between the two units of an element on a track. pr_m3 keeps its 10 um units (tests/test_sizes_drawn.py).
- The totals before (40,077 and 18,732 um2) are not those that `signoff/pending` gave for the element area (34,414 and 29,223 um2), which were of the cells before commit 1bf5e58 picked them again.

## Not run

- The tables above on the stacked drawing. They come from the cells of commit 66d41f6, each unit its own transistor with a contacted diffusion on each side (w x 0.4 um). In a stack the diffusion between two gates is w x 0.21 um on sky130A and w x 0.18 um on ihp-sg13g2, uncontacted and shared half and half, so the junctions of the units in series are smaller than in these runs. `characterise.py` has not been run on the stacked cells.
- The sf and fs sections of the elements, the sections' own supplies, and the element fed by the chain at each corner (every sweep holds the replica at i_pr_tt_a).
- Device B, mismatch samples, and the QFG device's own gate current on the floating gate.
- The schematic views of the cells.
- The chain with each output at the drain that the sizing code read.
