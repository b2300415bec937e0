# Bias element, mirror stage and QFG gate current on both kits

Revision R1 holds every floating gate of the OTA by an element of N units in series from its bias end VB (source end) to the floating gate FG, with every unit's gate on a replica. The replica is one diode-connected unit of the same kind on the same VB that carries I_unit from a reference mirror. The pMOS kind has source and well on VB and a current sink on its replica. The nMOS kind has its source on VB, its body on the substrate VSS and a current source on its replica. We ran both kinds on both kits over the grid that the sizing code reads, and the large-ratio mirror stage that feeds the replicas, and the gate current of the QFG devices. `run.py` writes three tables.

| table | rows | what a row holds |
|---|---|---|
| `elements.csv` | 33,880 | one element with its own one-unit replica, at one kit, kind, L, section, temperature, VB, I_unit and N |
| `mirrors.csv` | 20,900 | one output of N units in series with its own one-unit diode at I_unit, at one drain voltage |
| `gates.csv` | 770 | one 10 um wide device of a QFG length at one \|VGS\| |

## Setup

- The units are 0.42 um wide `pfet_01v8_lvt` and `nfet_01v8_lvt` on sky130A and 0.3 um wide `sg13_lv_pmos` and `sg13_lv_nmos` on ihp-sg13g2, 10 and 20 um long on both kits and also 40 um long on ihp-sg13g2 (sky130A's models stop at 20 um). Every unit carries the drain and source diffusions in the form of the netlister (`ad`, `as`, `pd`, `ps` from the unit W by the kit's source-drain length). `run.py` reads that length, the model names and the units from `baytiler/kits/<kit>.toml`, which gives 0.4 um on both kits (`sd_length = 400`). The views under `views/<kit>/` carry the same 0.4 um.
- `sky130/element.spice` and `ihp/element.spice` hold one operating point with FG on VB and a second one with FG 1 mV above it. `run.py` types out the circuits of a deck into `circuits.spice`, 14 currents by 4 lengths of element, 56 circuits and 266 units a deck. Each circuit has its own replica, so that no element's gate current loads another replica. The models load once per kit, kind, L, section, temperature and VB.
- VB is the node of reference in the element decks, and VSS sits at -VB. The pMOS kind runs at VB = 0.5 V only. Its source, well, replica and element all sit on VB or between VB and FG, the sink is ideal, and neither kit's pMOS model has a junction from the well to the substrate, so only differences to VB enter.
- `sky130/mirror.spice` and `ihp/mirror.spice` hold 19 currents by 5 output lengths (95 circuits, 684 units a deck) with every output drain 0.1 V and then 0.3 V from its rail. The rail (VSS for the nMOS kind, VDD for the pMOS kind) is the node of reference, and the pMOS wells sit on VDD. No device reaches the other rail, so the section's supply (0.80 V at tt, 0.76 V at ss, sf and fs, 0.84 V at ff) does not enter the circuit. `mirrors.csv` records it in `vdd_v` for the headroom of the diode.
- `sky130/gate.spice` and `ihp/gate.spice` hold one 10 um wide device of each kind at every length of roles m1, m3, m7 and m9 in `sizing/plan.toml` (1 and 2 um on sky130A, 1, 2 and 4 um on ihp-sg13g2, every length on both kinds), with source on bulk, \|VDS\| = 0.3 V and \|VGS\| swept from 0.1 to 0.8 V in 0.1 V steps (from 0.2 V until the first stage of revision R2 put M3 at 0.195 V at ff_hot; the rerun moved 41 ihp-sg13g2 rows, by at most 5 % where the gate current is a few fA per um2 at 0.2 V, and left the sky130A rows as they were).
- Every deck sets `gmin=1e-30 reltol=1e-4 itl1=200 itl2=100 gminsteps=27 srcsteps=10`. abstol is 1e-24 A in the sky130A element and gate decks and 1e-18 A in the sky130A mirror deck. BSIM4 rounds the currents at a free node in steps of about 5e-20 A at -40 C, so a mirror deck never met 1e-24 A there. The full mirror deck at ss, -40 C with 1e-18 A agrees with the same circuits run a current at a time at 1e-24 A within 0.06%. abstol is 1e-14 A on ihp-sg13g2 as in `sizing/pseudo_res`.
- Every operating point tries three ways in turn, each bounded by the counts. The first is spice3 gmin stepping in decades from 1e-3 S down to gmin with no direct Newton start, the second the same in half decades, the third a direct Newton start before the decades. A start from all nodes on the reference leaves a replica with almost no conductance, and its first Newton step lands where PSP returns nan. The decks give `optran` a zero step, so ngspice never falls back on a transient operating point. No log of the run holds `Transient op`.
- An operating point that fails takes its whole deck with it. `run.py` then runs the deck again a current at a time, and a failing current a circuit at a time. A circuit that fails on its own is recorded with `converged` = 0 and nan where a value is missing. Where only the second point of an element failed, its row keeps `v_gate_v` and `i_offset_a`.
- `run.py` copies each deck per run with the model section, temperature and parameters replaced and runs it in a folder of its own under `/tmp/baytiler-bias-element` (or `OUT`) beside a copy of the kit's `.spiceinit`. At most five ngspice runs go at once, each with one thread. `python3 sizing/bias_element/run.py` runs all three tables and prints the readings below, and `run.py report` prints the readings from the tables as written. The runs named below are folders under `/tmp/baytiler-bias-element`.

## Columns and signs

| column | meaning |
|---|---|
| `v_gate_v` (elements) | replica gate minus VB, negative for the pMOS kind and positive for the nMOS kind in normal operation |
| `g_s` | (I(FG at VB + 1 mV) - I(FG at VB)) / 1 mV, the current read into the element at its FG end |
| `i_offset_a` | current out of the FG node into the element at 0 V across. A positive value pulls the floating gate below VB, by i_offset/g when nothing else loads it |
| `v_drain_v`, `v_gate_v` (mirrors) | output drain and diode gate from the rail, the gate signed (positive above VSS, negative below VDD) |
| `i_out_a` | output current in its normal direction, into the nMOS drain and out of the pMOS drain |
| `i_gate_a`, `i_gate_a_um2` | current out of the gate node into the device, and that over W L |

`g_s` is a secant over 1 mV. Where the forward branch follows exp(V/UT) it reads V/(2 UT) above the tangent at 0 V, which is 1.9% at 27 C and 2.5% at -40 C. A trial on ihp-sg13g2 at ss, -40 C (L = 10 um) against an AC run at the same operating point gave +1.4 to +2.6% wherever g was above 1e-12 S.

## Run time and convergence

The first whole run took 539 s on five workers, 2,848 ngspice runs of 627 decks. The ngspice time summed over the runs was 1,648 s for the elements, 977 s for the mirrors and 56 s for the gates. The sizing code then found bias ends outside the grid of that run (VB3 at 0.64 V at ff_hot and VB9 at 0.03 V at sf_cold on sky130A, the gate of M3 at 0.73 V at sf_cold), so the grid of the nMOS kind was widened to 0 to 0.7 V and the gate sweep to 0.8 V. `run.py elements` ran again in 443 s (1,661 runs, 605 decks, 2,192 s of ngspice) and `run.py gates` in 14 s (22 runs). The tables and the figures below come from those runs, except the counts of rows not converged at L = 40 um, the mirror stage and the ceiling table at VB 0.05 to 0.6 V, which are those of the first run (the mirrors were not run again; the element rows at those bias ends were run again from the same decks, and we did not compare them with the first run).

| table | kit | decks | decks that failed whole | runs of split decks | runs saved by the second or third way | rows not converged |
|---|---|---|---|---|---|---|
| elements | sky130A | 242 | 0 | 0 | 0 | 0 of 13,552 |
| elements | ihp-sg13g2 | 363 | not counted | 1,056 | not counted | 65 of 20,328 |
| mirrors | sky130A | 44 | 0 | 0 | 1 | 0 of 8,360 |
| mirrors | ihp-sg13g2 | 66 | 29 | 1,281 | 93 | 171 of 12,540 |
| gates | both | 22 | 0 | 0 | 0 | 0 of 770 |

- Every row that did not converge is on ihp-sg13g2. In the elements they sit at I_unit of 1e-13 A and below, 60 of the 65 on the pMOS kind, 52 at -40 C and 13 at 27 C. In the mirrors all 171 are on the pMOS kind, at I_unit of 1e-12 A and below, mostly with N = 8 and 16. `run.py report` lists them by kit, kind, L and corner.
- The cause is PSP's rounding at a gate node. In a trial with every node held by a source, the gate current of one pMOS unit (ss, -40 C) came in steps of 1.4e-17 A with its gate 40 mV below the node of reference and in steps 16 times larger with the whole unit moved 0.5 V up, while its drain current was smooth. The rounding grows with the gate's voltage from the node of reference. A replica gate node holds 2 to 17 gates, and where the replica carries femtoamperes that rounding moves the node by more than the tolerance.
- L = 40 um on ihp-sg13g2 does not converge at every point. It leaves 32 element rows (22 at L = 20 um and 8 at L = 10 um) and 91 mirror rows (52 and 28) not converged, all in the same region of small currents. Its rows are in the tables with their flags.
- `g_s` on ihp-sg13g2 is also at the resolution of PSP where g is below a few 1e-13 S (g times 1 mV below a few 1e-16 A). The same trial read up to 40% apart from the AC run at 3e-14 A with N = 8, where g is near 2e-13 S. 425 converged ihp-sg13g2 rows lie below 3e-13 S, all at -40 C but 23 at ss, 27 C, and two of them read a negative g (pMOS kind, L = 20 um, ss, -40 C, 1e-15 A, N = 4 and L = 40 um, fs, -40 C, 1e-14 A, N = 2). These g are far below what the 1 s bound at -40 C needs.

## Element g at V = 0 against I_unit/UT

g_s UT / I_unit for N = 1 at tt, 27 C, VB = 0.5 V for the pMOS kind and 0.2 V for the nMOS kind.

| kit | kind | L (um) | 1e-13 A | 1e-12 A | 1e-11 A | 1e-10 A | 1e-9 A | within 5% (A) | run |
|---|---|---|---|---|---|---|---|---|---|
| sky130A | p | 10 | 2.394 | 1.059 | 0.973 | 0.917 | 0.716 | 3e-12 to 3e-11 | elements/sky130A_p_l10_tt_27_vb0.5 |
| sky130A | p | 20 | 1.518 | 1.075 | 1.037 | 0.947 | 0.653 | 1e-11 to 3e-11 | elements/sky130A_p_l20_tt_27_vb0.5 |
| sky130A | n | 10 | 1.061 | 1.029 | 1.005 | 0.977 | 0.907 | 3e-13 to 3e-10 | elements/sky130A_n_l10_tt_27_vb0.2 |
| sky130A | n | 20 | 1.049 | 1.026 | 1.002 | 0.969 | 0.862 | 1e-13 to 1e-10 | elements/sky130A_n_l20_tt_27_vb0.2 |
| ihp-sg13g2 | p | 10 | 1.700 | 1.040 | 1.023 | 1.013 | 0.910 | 1e-12 to 3e-10 | elements/ihp-sg13g2_p_l10_tt_27_vb0.5 |
| ihp-sg13g2 | p | 20 | 1.270 | 1.010 | 1.022 | 1.000 | 0.832 | 3e-13 to 3e-10 | elements/ihp-sg13g2_p_l20_tt_27_vb0.5 |
| ihp-sg13g2 | p | 40 | 1.035 | 0.995 | 1.018 | 0.974 | 0.728 | 1e-13 to 1e-10 | elements/ihp-sg13g2_p_l40_tt_27_vb0.5 |
| ihp-sg13g2 | n | 10 | 99.8 | 10.73 | 1.848 | 0.996 | 0.882 | 1e-10 | elements/ihp-sg13g2_n_l10_tt_27_vb0.2 |
| ihp-sg13g2 | n | 20 | 73.0 | 8.046 | 1.586 | 0.971 | 0.854 | 1e-10 | elements/ihp-sg13g2_n_l20_tt_27_vb0.2 |
| ihp-sg13g2 | n | 40 | 51.8 | 5.930 | 1.382 | 0.946 | 0.804 | none | elements/ihp-sg13g2_n_l40_tt_27_vb0.2 |

- At the mid current of 1e-11 A the element reads I_unit/UT within 4% on sky130A (both kinds) and on the pMOS kind of ihp-sg13g2. The 1 mV secant accounts for about 2% of that.
- The point of record, sky130A pMOS 0.42/20 um at tt, 27 C with 1e-12 A, gives 4.157e-11 S with the replica gate 101.2 mV below VB (run `elements/sky130A_p_l20_tt_27_vb0.5`). The hand trial gave 4.16e-11 S.
- Below the band the element's own leakage at VSG = 0 adds to I_unit/UT (2.8e-12 S for the sky130A pMOS at L = 20 um, tt, 27 C), and above it the replica leaves weak inversion. At tt, 27 C the sky130A pMOS at L = 20 um is within 5% only from 1e-11 to 3e-11 A and within 8% from 1e-12 to 1e-10 A, not from 0.1 pA as the trial at -40 C suggested. At tt, -40 C it is within 5% from 1e-15 to 1e-11 A.
- The ihp-sg13g2 nMOS unit leaks about 1e-11 A at VGS = 0 at tt, 27 C (L = 10 um), so its replica controls the element only from about 1e-10 A. At 85 C its replica gate stays within 2 mV of VB up to 1e-12 A.
- On ihp-sg13g2 at -40 C the pMOS kind reads below I_unit/UT at small currents (0.03 at ss, -40 C, L = 20 um, 1e-15 A, run `elements/ihp-sg13g2_p_l20_ss_-40_vb0.5`). The gates of the replica and the element draw part of I_unit through the oxide, so the channel carries less than I_unit.

## Ceiling at ff, 85 C

g_s with I_unit = 1e-15 A, which is the element's own leakage where the replica sits at VSG = 0.

| kit | kind | L (um) | VB (V) | N = 1 (S) | N = 2 (S) | N = 4 (S) | N = 8 (S) | replica gate, N = 1 (mV) | run |
|---|---|---|---|---|---|---|---|---|---|
| sky130A | p | 10 | 0.5 | 2.2e-9 | 1.1e-9 | 5.53e-10 | 2.82e-10 | -0.0005 | elements/sky130A_p_l10_ff_85_vb0.5 |
| sky130A | p | 20 | 0.5 | 1.03e-9 | 5.18e-10 | 2.62e-10 | 1.37e-10 | -0.001 | elements/sky130A_p_l20_ff_85_vb0.5 |
| ihp-sg13g2 | p | 10 | 0.5 | 2.95e-10 | 1.51e-10 | 8.16e-11 | 5.25e-11 | -0.003 | elements/ihp-sg13g2_p_l10_ff_85_vb0.5 |
| ihp-sg13g2 | p | 20 | 0.5 | 1.5e-10 | 7.83e-11 | 4.53e-11 | 3.33e-11 | -0.007 | elements/ihp-sg13g2_p_l20_ff_85_vb0.5 |
| ihp-sg13g2 | p | 40 | 0.5 | 7.65e-11 | 4.15e-11 | 2.67e-11 | 2.26e-11 | -0.013 | elements/ihp-sg13g2_p_l40_ff_85_vb0.5 |
| ihp-sg13g2 | n | 10 | 0.05 | 2.52e-8 | 1.26e-8 | 6.31e-9 | 3.16e-9 | 0.0 | elements/ihp-sg13g2_n_l10_ff_85_vb0.05 |
| ihp-sg13g2 | n | 10 | 0.2 | 1.41e-8 | 7.07e-9 | 3.54e-9 | 1.78e-9 | 0.0 | elements/ihp-sg13g2_n_l10_ff_85_vb0.2 |
| ihp-sg13g2 | n | 10 | 0.6 | 3.48e-9 | 1.74e-9 | 8.7e-10 | 4.37e-10 | 0.0 | elements/ihp-sg13g2_n_l10_ff_85_vb0.6 |
| ihp-sg13g2 | n | 20 | 0.2 | 8.79e-9 | 4.4e-9 | 2.21e-9 | 1.12e-9 | 0.0 | elements/ihp-sg13g2_n_l20_ff_85_vb0.2 |
| ihp-sg13g2 | n | 40 | 0.2 | 5.33e-9 | 2.67e-9 | 1.35e-9 | 7.02e-10 | 0.0 | elements/ihp-sg13g2_n_l40_ff_85_vb0.2 |
| sky130A | n | 10 | 0.05 | 2.7e-11 | 1.64e-11 | 1.2e-11 | 1.08e-11 | -8.3 | elements/sky130A_n_l10_ff_85_vb0.05 |
| sky130A | n | 20 | 0.2 | 4.44e-13 | 1.71e-13 | 1.86e-13 | 2.14e-13 | -108 | elements/sky130A_n_l20_ff_85_vb0.2 |
| sky130A | n | 20 | 0.6 | 3.43e-18 | 4.04e-14 | 6.88e-14 | 9.57e-14 | -495 | elements/sky130A_n_l20_ff_85_vb0.6 |

- The sky130A pMOS at L = 20 um saturates at 1.03e-9 S for N = 1, as the hand trial found, and at 2.2e-9 S at L = 10 um. The ceiling falls as 1/N for the pMOS kind on sky130A, and less than that on ihp-sg13g2, where the gate current of the units adds a part that does not divide with N.
- The ihp-sg13g2 nMOS reads 1.41e-8 S at L = 10 um and 8.79e-9 S at L = 20 um with VB = 0.2 V, as the trials found. A larger VB lowers it through the body effect (3.48e-9 S at VB = 0.6 V, L = 10 um).
- The sky130A nMOS rows are not a ceiling. There the replica has collapsed under the junction leakage of its own drain to the substrate, its gate sits below VB and the element is off (next section).

## Offset and replica of the nMOS kind at 85 C

`i_offset_a` at I_unit = 1e-12 A, N = 1, L = 20 um.

| kit | section | VB 0.05 V | VB 0.1 V | VB 0.2 V | VB 0.3 V | VB 0.4 V | VB 0.6 V | runs |
|---|---|---|---|---|---|---|---|---|
| sky130A | ss, tt, ff | 2.66e-13 | 3.43e-13 | 3.7e-13 | 3.73e-13 | 3.73e-13 | 3.73e-13 | elements/sky130A_n_l20_{ss,tt,ff}_85_vb* |
| ihp-sg13g2 | ss | 2.13e-15 | 3.7e-15 | 6.37e-15 | 8.77e-15 | 1.1e-14 | 1.51e-14 | elements/ihp-sg13g2_n_l20_ss_85_vb* |
| ihp-sg13g2 | tt | 2.23e-15 | 3.91e-15 | 6.77e-15 | 9.35e-15 | 1.17e-14 | 1.61e-14 | elements/ihp-sg13g2_n_l20_tt_85_vb* |
| ihp-sg13g2 | ff | 2.23e-15 | 4.04e-15 | 7.12e-15 | 9.89e-15 | 1.24e-14 | 1.72e-14 | elements/ihp-sg13g2_n_l20_ff_85_vb* |

- On sky130A the offset is the n+ drain diffusion of the FG end against the substrate, reverse-biased by VB. It is the same at every section (the sky130A junction does not move with the section) and at both lengths (the diffusion does not change with L). The hand trial gave 2.9e-13 A at VB = 0.2 V, which fits a diffusion 0.29 um long.
- The offset grows as N, because the FG end supplies half the leakage of every inner node of the stack (3.7e-13, 7.4e-13, 1.48e-12 and 2.96e-12 A for N = 1, 2, 4 and 8 at tt, 85 C, VB = 0.2 V, 1e-11 A, run `elements/sky130A_n_l20_tt_85_vb0.2`). g falls as 1/N, so the shift i_offset/g grows as N squared. At that point it is 1.1 mV for N = 1 and 69 mV for N = 8, and at 1e-12 A it is 16 mV for N = 1.
- On ihp-sg13g2 the offset is smaller and changes sign between 1e-11 and 1e-10 A, where the gate current from the replica gate through the element outweighs the junction.

Replica gate of the nMOS kind at 85 C, L = 20 um, N = 1, in mV from VB.

| kit | section | VB (V) | 1e-15 A | 1e-14 A | 1e-13 A | 1e-12 A | 1e-11 A | run |
|---|---|---|---|---|---|---|---|---|
| sky130A | tt | 0.05 | -26.4 | -25.5 | -16.5 | 49.8 | 150.7 | elements/sky130A_n_l20_tt_85_vb0.05 |
| sky130A | tt | 0.2 | -162.2 | -160.4 | -138.2 | 79.1 | 183.1 | elements/sky130A_n_l20_tt_85_vb0.2 |
| sky130A | tt | 0.6 | -557.6 | -555.7 | -531.9 | 154.1 | 256.1 | elements/sky130A_n_l20_tt_85_vb0.6 |
| sky130A | ff | 0.2 | -107.6 | -104.7 | -71.2 | 52.7 | 154.1 | elements/sky130A_n_l20_ff_85_vb0.2 |
| ihp-sg13g2 | tt | 0.2 | 0.0 | 0.0 | 0.0 | 0.4 | 3.8 | elements/ihp-sg13g2_n_l20_tt_85_vb0.2 |

On sky130A at 85 C the nMOS replica collapses at 3e-13 A and below for VB of 0.2 V and above, and at 1e-13 A and below for VB = 0.05 V, as the hand trial found at 0.1 pA and VB = 0.2 V. Its own drain junction sinks more than I_unit, and its gate falls below VB. A row of the nMOS kind with `v_gate_v` at or below zero is such a point, and its g is not that of a biased element.

## Mirror stage

Ratio error N i_out / I_unit - 1 with the output drain 0.3 V from its rail, over the 11 corners (runs `mirrors/<kit>_<kind>_l<L>_<section>_<temp>`).

| kit | kind | L (um) | I_unit (A) | N | tt 27 C | lowest | highest |
|---|---|---|---|---|---|---|---|
| sky130A | n | 20 | 1e-15 | 1 | +16.4 | +0.088 (fs -40) | +1.01e3 (ff 85) |
| sky130A | n | 20 | 1e-15 | 16 | +81.2 | +0.069 (ss -40) | +1.23e4 (ff 85) |
| sky130A | n | 20 | 1e-6 | 1 | -0.261 | -0.369 (ss 85) | -0.141 (ff -40) |
| sky130A | n | 20 | 1e-6 | 16 | -0.262 | -0.37 (ss 85) | -0.137 (ff -40) |
| sky130A | p | 20 | 1e-15 | 1 | +68.7 | +0.002 (sf -40) | +2.95e4 (ff 85) |
| sky130A | p | 20 | 1e-15 | 16 | +92.8 | -0.009 (ss -40) | +4.63e4 (ff 85) |
| sky130A | p | 20 | 1e-6 | 1 | -0.5 | -0.568 (ss 85) | -0.411 (ff -40) |
| sky130A | p | 20 | 1e-6 | 16 | -0.501 | -0.559 (ss 85) | -0.414 (sf -40) |
| ihp-sg13g2 | n | 20 | 1e-15 | 1 | +2.13e4 | +78.8 (ss -40) | +6.84e5 (ff 85) |
| ihp-sg13g2 | n | 20 | 1e-6 | 1 | -0.21 | -0.305 (ss 85) | -0.104 (ff -40) |
| ihp-sg13g2 | n | 20 | 1e-6 | 16 | -0.229 | -0.411 (ff 85) | -0.107 (sf -40) |
| ihp-sg13g2 | p | 20 | 1e-15 | 1 | +88 | +3.23 (ss -40) | +5.21e3 (ff 85) |
| ihp-sg13g2 | p | 20 | 1e-6 | 1 | -0.535 | -0.586 (ff 85) | -0.453 (ss -40) |
| ihp-sg13g2 | p | 20 | 1e-6 | 16 | -0.628 | -0.885 (ff 85) | -0.469 (ss -40) |

- At 1e-15 A the output is the leakage of its units at VGS = 0. Only sky130A mirrors 1e-15 A within 10%, and only at some -40 C corners (ss and fs for the nMOS kind, tt, ss and sf for the pMOS kind).
- At 1e-6 A the one-unit diode sits far outside the supply (1.13 V above VSS for the sky130A nMOS and 1.72 V below VDD for its pMOS at L = 20 um, tt, 27 C, 2.2 V for the ihp-sg13g2 pMOS at L = 40 um), and the output at 0.3 V is in triode. These rows are what the models give with an ideal source, not a stage that the OTA can bias. The ihp-sg13g2 pMOS at L = 40 um and N = 16 even reads a negative output there, which we take to be the gate current of the stack at 2.1 V.
- `run.py report` lists the same figures at L = 10 and 40 um.

Window of I_unit where the ratio error stays within 10% and the diode at least 0.1 V inside the supply at all 11 corners, drain 0.3 V from the rail.

| kit | kind | L (um) | N = 1 (A) | N = 2 (A) | N = 4 (A) | N = 8 (A) | N = 16 (A) |
|---|---|---|---|---|---|---|---|
| sky130A | n | 10 | 1e-11 to 1e-7 | 1e-9 to 1e-7 | 1e-8 to 1e-7 | 1e-8 to 3e-8 | 1e-8 to 3e-8 |
| sky130A | n | 20 | 1e-11 to 3e-8 | 1e-9 to 3e-8 | 3e-9 to 3e-8 | 1e-8 to 3e-8 | 1e-8 to 3e-8 |
| sky130A | p | 10 | 3e-10 | none | none | none | none |
| sky130A | p | 20 | 1e-10 to 3e-10 | none | none | none | none |
| ihp-sg13g2 | n | 10 | 3e-8 to 3e-7 | 1e-8 to 3e-7 | 1e-8 to 3e-7 | 1e-8 to 3e-7 | 1e-8 to 3e-7 |
| ihp-sg13g2 | n | 20 | 1e-8 to 3e-7 | 1e-8 to 3e-7 | 1e-8 to 3e-7 | 1e-8 to 3e-7 | 1e-8 to 3e-7 |
| ihp-sg13g2 | n | 40 | 1e-8 to 1e-7 | 3e-9 to 1e-7 | 3e-9 to 1e-7 | 3e-9 to 1e-7 | 3e-9 to 3e-8 |
| ihp-sg13g2 | p | 10 | 1e-10 to 1e-7 | 1e-10 to 1e-7 | 1e-10 to 1e-7 | 3e-10 to 1e-7 | 3e-10 to 1e-7 |
| ihp-sg13g2 | p | 20 | 3e-11 to 3e-8 | 1e-10 to 3e-8 | 1e-10 to 3e-8 | 1e-10 to 3e-8 | 3e-10 to 3e-8 |
| ihp-sg13g2 | p | 40 | 3e-11 to 1e-8 | 3e-11 to 1e-8 | 3e-11 to 1e-8 | 1e-10 to 1e-8 | none |

- The lower end is set by the leakage of the output at ff, 85 C, or on sky130A by the excess share of a stack (next item). The upper end is set by the diode's headroom at the slow corners at -40 C.
- On sky130A a stack carries more than its share. Two 0.42/20 um pMOS units in series read 0.563 of one unit at the same VSG and 0.3 V (tt, 27 C, a trial outside `run.py`), against 0.5 for the ideal weak-inversion stack. At tt, 27 C between 1e-11 and 1e-9 A, N = 2 reads +5 to +8% on the nMOS kind and +7 to +13% on the pMOS kind, and N = 16 reads +13 to +15% and +21 to +31%. The ihp-sg13g2 stacks stay within 3% of the ideal share from 1e-9 A up at L = 20 um. A large ratio on sky130A is therefore better made with more diode units than with a longer output.
- The 0.1 V drain gives narrower windows, which `run.py report` lists.

## Gate current of the QFG devices

`i_gate_a_um2` in A/um2 at \|VDS\| = 0.3 V (runs `gates/<kit>_<section>_<temp>`).

| kit | kind | L (um) | corner | \|VGS\| 0.3 V | \|VGS\| 0.5 V | \|VGS\| 0.7 V |
|---|---|---|---|---|---|---|
| ihp-sg13g2 | n | 1 | ss -40 | 1.73e-14 | 3.85e-13 | 1.8e-12 |
| ihp-sg13g2 | n | 1 | tt 27 | 2.4e-13 | 2.21e-12 | 1.11e-11 |
| ihp-sg13g2 | n | 1 | ff 85 | 1.9e-12 | 1.29e-11 | 6.38e-11 |
| ihp-sg13g2 | n | 4 | tt 27 | 2.31e-13 | 1.84e-12 | 9.52e-12 |
| ihp-sg13g2 | n | 4 | ff 85 | 1.76e-12 | 1.13e-11 | 5.69e-11 |
| ihp-sg13g2 | p | 1 | ss -40 | -1.99e-14 | -2.4e-13 | -1.28e-12 |
| ihp-sg13g2 | p | 1 | tt 27 | -1.64e-13 | -1.28e-12 | -5.04e-12 |
| ihp-sg13g2 | p | 1 | ff 85 | -1.24e-12 | -6.26e-12 | -2.1e-11 |
| ihp-sg13g2 | p | 2 | tt 27 | -9.88e-14 | -1.09e-12 | -4.54e-12 |
| ihp-sg13g2 | p | 2 | ff 85 | -8.58e-13 | -5.08e-12 | -1.82e-11 |

- On ihp-sg13g2 the nMOS gate current flows into the device and the pMOS one out of it, as the sign convention says. Per area it changes little with L (within 25% from 1 to 4 um at 0.5 V), and it rises five- to sixfold from tt, 27 C to ff, 85 C at 0.5 V.
- sky130A's models give exactly zero at every point, because their gate-current switches are off (`igcmod = 0`, `igbmod = 0`). `gates.csv` carries those zeros, and `i_offset_a` of the sky130A pMOS kind stays below 1e-100 A.

## Not run

- The sky130A source-drain length of 0.29 um of the first trials. The kit table and the views carry 0.4 um, and `run.py` follows the kit table. With 0.29 um the sky130A junction parts (the offset of the nMOS kind and the collapse of its replica) would be between an eighth and a quarter smaller, as the diffusion's perimeter and area shrink.
- Mismatch samples, the extracted netlists of drawn elements, and replicas of k units in parallel (the tables give one replica unit at I_unit, which is I_PR/k).
- An element loaded by the QFG device's own gate current. `gates.csv` gives that current for the sizing to add on the floating gate.
