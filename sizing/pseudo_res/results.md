# Pseudo-resistor pair against the voltage across it

The cell `pseudo_res` (ports `FGA VG FGB VB`, in that order) holds the two QFG floating gates. Each device is two units in ABBA, 0.42/4 um `pfet_01v8_lvt` on sky130A and 0.3/4 um `sg13_lv_pmos` on ihp-sg13g2. Source and shared well are on VB, the drain is on the device's floating gate and the gate is on VG, which the OTA ties to VDD. We swept device A from V(FGA) - V(VB) = -0.3 V to +0.3 V with FGB held on VB, at the tt, ss and ff model sections and at -40, 27 and 85 C, on both kits. R is V/I(FGA) and r is dV/dI at the same point.

We hold VDD at 0.76 V, the low supply of the limits files, at every section and temperature. VB is 0.55 V, the bias VB1 of the QFG input gates (the limits files say nothing about VB), so the gate sits 0.21 V above the source (VSG = -0.21 V). The limits files pair tt with 0.80 V and ff with 0.84 V, and a higher VDD turns the channel further off, so 0.76 V gives the lowest channel conductance at every section.

With the well on VB the device is not symmetric. For V below zero, VB is the source and the current saturates at the leakage I_s within a few UT. For V above zero, FGA is the source and is forward-biased against the well, and the current grows as I_s (exp(V/UT) - 1). The small-signal r at 0 V is UT/I_s in that picture and sets the QFG high-pass corner.

## Setup

- `sky130/sweep.spice` and `ihp/sweep.spice` sweep device A in 1 mV steps over -0.31 to +0.31 V with a DC sweep. The netlist under test is copied into the run folder as `pseudo_res.spice`. It is either our schematic view (`views/<kit>/pseudo_res.spice`) or the extracted netlist. Both were run at every section and temperature.
- The extracted netlists come from `signoff extract signoff/qfg_ota_sky130.toml pseudo_res --to /tmp/baytiler-pseudo-res2/extracted/sky130A` (and the same with `signoff/qfg_ota_ihp.toml` and `ihp-sg13g2`) after `make` has built `build/<kit>/pseudo_res.gds`. `run.py` reads them from `EXTRACTED/<kit>/pseudo_res.spice` and does not rebuild them.
- `run.py` merges every extracted wire into its port net and leaves the wire capacitors out. The wires carry femtoamperes, but their conductance turns the rounding of node voltages into current steps. With its wires the extracted netlist read an exact zero at 163 of 621 points at tt, -40 C on sky130A in a trial outside `run.py`. At tt, 27 C and ff, 85 C on both kits the wired and merged netlists give R and r within 0.07% (`run.py` runs both).
- VB is the node of reference in every deck (VB at 0 V, VG at VDD - VB). The cell has no substrate terminal, so only the differences count, and small node voltages keep the rounding of the smallest currents low.
- Every deck sets `.option gmin=1e-30`, about 6e11 times below the smallest conductance of device A at 0 V (6.3e-19 S at ss, -40 C on sky130A). The PSP model of ihp-sg13g2 adds its own fixed 1e-15 S from drain to source in every device, which no option removes. Device A therefore carries 2e-15 S that belongs to the model and not to silicon, 1.5% of its conductance at tt, 27 C and 13% at ss, -40 C.
- abstol is 1e-24 A on sky130A. On ihp-sg13g2 it is 1e-14 A, because PSP stalls in its operating points at 1e-18 A and below. Every node is held by a source, so R and r at 1e-13, 1e-14 and 1e-15 A agree within 0.05% (tried at tt, 27 C, ss, -40 C and ff, 85 C). reltol is 1e-4 on both.
- `sky130/vt.spice` and `ihp/vt.spice` hold one unit with VG on VDD and the extracted diffusions. They read the model's own currents (channel, drain-well junction, GIDL and gate) at VSD = 0 and 1 mV, the channel at VSD = 0.2 V, and the channel and `vth` at VSG = 0 and -0.1 V. These ran at every section and temperature.
- r is the inverse of the least-squares slope over 5 mV either side. A run is marked below resolution where it reads an exact zero away from V = 0, or where its r at 0 V is more than 20% from the one the parts give. That is the case only for sky130A at ss, -40 C, where the current through the body resistors of the BSIM4 model is about 1e-21 A.
- `run.py` copies each deck per kit, section and temperature with the model section, `.temp`, VB, VDD and gmin replaced, runs it under `/tmp/baytiler-pseudo-res2` (or `OUT`) beside a copy of the kit's `.spiceinit`, at most three at once with one thread each, and prints the tables below. The 58 runs take about 50 s.
- `pseudo_res.csv` holds R and r of the extracted netlist at the 13 points from -0.3 to +0.3 V of every kit, section and temperature (234 rows). At 0 V the R column repeats r. Points below resolution are `nan`. It holds the extracted netlist only, which is what the sizing code reads.

## R and r

Extracted netlist, deck `<kit>/sweep.spice`. I at 0 V is the current into pin FGA.

| kit | corner | temp (C) | R at -0.1 V (ohm) | R at +0.1 V (ohm) | r at 0 V (ohm) | I at 0 V (A) |
|---|---|---|---|---|---|---|
| sky130A | tt | -40 | 1.68e17 | 1.35e15 | 4.54e16 | 0 |
| sky130A | tt | 27 | 3.45e13 | 8.7e11 | 1.03e13 | 0 |
| sky130A | tt | 85 | 2.34e11 | 1.26e10 | 7.94e10 | 0 |
| sky130A | ss | -40 | below resolution | below resolution | 1.58e18 from the parts | 0 |
| sky130A | ss | 27 | 2.78e14 | 1.04e13 | 9.02e13 | 0 |
| sky130A | ss | 85 | 7.52e11 | 5.82e10 | 2.81e11 | 0 |
| sky130A | ff | -40 | 4.19e15 | 3.42e13 | 1.01e15 | 0 |
| sky130A | ff | 27 | 1.91e12 | 5e10 | 5.36e11 | 0 |
| sky130A | ff | 85 | 2.49e10 | 1.36e9 | 7.8e9 | 0 |
| ihp-sg13g2 | tt | -40 | 4.94e12 | -1.13e13 | 1.86e13 | -1.43e-14 |
| ihp-sg13g2 | tt | 27 | 2.64e12 | 6.94e12 | 7.47e12 | -2.55e-14 |
| ihp-sg13g2 | tt | 85 | 2.27e11 | 5.53e10 | 1.65e11 | -3.86e-14 |
| ihp-sg13g2 | ss | -40 | 1.9e13 | -4.9e13 | 6.46e13 | -3.56e-15 |
| ihp-sg13g2 | ss | 27 | 9.48e12 | 2.12e13 | 2.16e13 | -6.37e-15 |
| ihp-sg13g2 | ss | 85 | 2.87e11 | 9.1e10 | 2.12e11 | -9.61e-15 |
| ihp-sg13g2 | ff | -40 | 1.26e12 | -2.78e12 | 4.98e12 | -5.71e-14 |
| ihp-sg13g2 | ff | 27 | 6.8e11 | 7.4e11 | 1.85e12 | -1.02e-13 |
| ihp-sg13g2 | ff | 85 | 1.28e11 | 1.8e10 | 8.42e10 | -1.56e-13 |

- On sky130A the model has no gate current, so I is zero at 0 V. At tt and 27 C, R falls 40 times from -0.1 V to +0.1 V, near the exp(0.1 V/UT) = 48 of the law.
- On ihp-sg13g2 the gate of device A leaks from VG into FGA through its 2 nm oxide, so current leaves pin FGA even at 0 V. R = V/I then mixes the gate current in, and at -40 C it is negative at +0.1 V. r is not affected by the offset and is the figure to use.
- From 27 to 85 C, r at 0 V at tt falls 130 times on sky130A and 45 times on ihp-sg13g2.
- Against the first cut (gate on VB, 0.5/1 um units), r at 0 V at ff and 27 C rose from 2.2e8 to 5.36e11 ohm on sky130A and from 1.77e9 to 1.85e12 ohm on ihp-sg13g2.
- At tt, -40 C on sky130A the reverse branch below -0.1 V is near resolution, and r there is good to some tens of percent only. r at 0 V agrees with the parts within 5%.

## High-pass corner

The corner 1/(2 pi r C_T) with C_T = 1.13 pF must stay below 1 Hz at 27 C, which needs r of at least 1.41e11 ohm. Extracted netlist, r at 0 V, and on ihp-sg13g2 also r at the rest point of the floating gate (next section).

| kit | corner | r at 0 V, 27 C (ohm) | corner, 27 C (Hz) | r at 0 V, 85 C (ohm) | corner, 85 C (Hz) |
|---|---|---|---|---|---|
| sky130A | tt | 1.03e13 | 0.0137 | 7.94e10 | 1.77 |
| sky130A | ss | 9.02e13 | 0.00156 | 2.81e11 | 0.501 |
| sky130A | ff | 5.36e11 | 0.263 | 7.8e9 | 18.1 |
| ihp-sg13g2 | tt | 7.47e12 | 0.0189 | 1.65e11 | 0.852 |
| ihp-sg13g2 | ss | 2.16e13 | 0.00651 | 2.12e11 | 0.664 |
| ihp-sg13g2 | ff | 1.85e12 | 0.0761 | 8.42e10 | 1.67 |

The 1 Hz limit at 27 C is met at every section on both kits. The lowest r at 27 C is at ff on both kits. On sky130A it is 5.36e11 ohm (0.263 Hz), 3.8 times the r that the limit needs. On ihp-sg13g2 it is 1.85e12 ohm (0.076 Hz) at 0 V and 2.94e11 ohm (0.48 Hz) at the rest point, 2.1 times the r needed. At 85 C the corner is above 1 Hz at ff on both kits (18.1 Hz and 1.67 Hz, 2.18 Hz at the rest point) and at tt on sky130A (1.77 Hz). At -40 C every corner is below 0.2 Hz.

## Rest point on ihp-sg13g2

On the OTA the floating gate has no DC path but the pseudo-resistor, so it settles where the current into pin FGA is zero. On sky130A that is V = 0. On ihp-sg13g2 the gate current from VG charges the floating gate until the forward branch carries it away, and at 27 C and below the gate current sets most of the conductance.

| corner | temp (C) | rest point (mV above VB) | r there (ohm) | corner (Hz) |
|---|---|---|---|---|
| tt | -40 | 171 | 4.2e12 | 0.034 |
| tt | 27 | 85 | 1.33e12 | 0.106 |
| tt | 85 | 6 | 1.52e11 | 0.929 |
| ss | -40 | 175 | 2.36e13 | 0.006 |
| ss | 27 | 78 | 6.25e12 | 0.023 |
| ss | 85 | 2 | 2.07e11 | 0.679 |
| ff | -40 | 157 | 7.43e11 | 0.189 |
| ff | 27 | 75 | 2.94e11 | 0.48 |
| ff | 85 | 12 | 6.45e10 | 2.18 |

- The floating gates of the ihp-sg13g2 OTA sit 75 to 85 mV above VB1 at 27 C and up to 175 mV above it at -40 C. That moves the bias of the input pair, and the sizing in `sizing/ota.py` does not yet know it.
- r at the rest point is 3.5 to 6.3 times lower than r at 0 V at 27 C and up to 1.3 times lower at 85 C, and `sizing/ota.py` reads r at 0 V from `pseudo_res.csv`. At 27 C the limit still holds at the rest point.
- The input devices' own gate leakage is also on the floating gate and is not in these runs.

## Range

Extracted netlist, -0.3 to +0.3 V, every section and temperature, runs below resolution left out.

| kit | figure | lowest (ohm) | where | highest (ohm) | where |
|---|---|---|---|---|---|
| sky130A | R | 2.91e7 | ff, 85 C, +0.30 V | 5.53e17 | tt, -40 C, -0.30 V |
| sky130A | r | 4.74e6 | ff, 85 C, +0.30 V | 8.12e17 | tt, -40 C, -0.10 V |
| ihp-sg13g2 | R | 1.06e8 | ff, 85 C, +0.30 V | 1.38e14 | ss, -40 C, +0.20 V |
| ihp-sg13g2 | r | 1.16e7 | ff, 85 C, +0.30 V | 6.82e13 | ss, -40 C, +0.05 V |

The lowest values sit at +0.3 V, where the swing itself turns the device on, so they describe how fast a large excursion of the floating gate recovers, not the corner. The highest values on sky130A sit on the reverse branch at -40 C, near resolution. On ihp-sg13g2, R is negative at 12 points, where V is positive but the gate current still exceeds the channel current.

## Extracted against schematic

Extracted r at 0 V over schematic r at 0 V, deck `<kit>/sweep.spice` on each netlist.

| kit | temp (C) | tt | ss | ff |
|---|---|---|---|---|
| sky130A | -40 | 1 | below resolution | 1 |
| sky130A | 27 | 1 | 1 | 1 |
| sky130A | 85 | 1 | 1 | 1 |
| ihp-sg13g2 | -40 | 1.52 | 1.47 | 1.53 |
| ihp-sg13g2 | 27 | 1.37 | 1.28 | 1.35 |
| ihp-sg13g2 | 85 | 1.01 | 1.00 | 1.02 |

- The netlister writes the drain and source diffusions of every unit (`ad`, `as`, `pd`, `ps`, the unit's W by the kit's source-drain length, as Magic extracts them). On sky130A the schematic view then gives the extracted r to four figures. The first run of this study had views without them, where BSIM4 falls back to a fixed junction of 1e-14 A and read r 6.8 times too low at tt, 27 C and 52 times too low at ss, 27 C.
- On ihp-sg13g2 the schematic view still reads r 1.3 to 1.5 times too low at 27 C and below, with the same diffusions written. The cause is not found. At 85 C the two agree within 2%.

## Hand value

We took one unit at tt and 27 C from deck `<kit>/vt.spice` and the subthreshold law I = I0 (W/L) exp((VSG - |VT|)/(n UT)). VT is the model's `vth` at VSG = 0. n comes from the channel currents at VSG = 0 and -0.1 V, and I0 (W/L) from the current at VSG = 0 (all at VSD = 0.2 V). The law gives the channel at VSG = -0.21 V, and the hand value of r is UT over that current times two units. VT cancels in this extrapolation, so the hand value rests on the current at VSG = 0 and on n. The simulated r is that of the extracted netlist at 0 V.

| kit | UT (mV) | VT (mV) | n | I at VSG = 0 (A) | I0 W/L (A) | I at VSG = -0.21 V, hand (A) | same, simulated (A) | hand r (ohm) | simulated r (ohm) | simulated / hand |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | 25.86 | 416.7 | 1.419 | 4.48e-13 | 3.82e-8 | 1.47e-15 | 1.44e-15 | 8.81e12 | 1.03e13 | 1.17 |
| ihp-sg13g2 | 25.86 | 338.3 | 1.228 | 1.99e-13 | 8.44e-9 | 2.68e-16 | 2.85e-16 | 4.83e13 | 7.47e12 | 0.155 |

- At the point of record (sky130A, tt, 27 C, V = 0) the hand value is 8.81e12 ohm and the simulation gives 1.03e13 ohm, 1.17 times more. A lost unit or a doubled one would put the ratio at 0.58 or 2.3, so the check catches a factor of 2 with room.
- The exponential law itself holds within 2% (1.47e-15 A by hand against 1.44e-15 A from the model). The 17% gap is in the step from the current to r. The channel conductance at V = 0 is only 0.78 of I/UT with I read at VSD = 0.2 V, because the BSIM4 subthreshold current still rises with VSD beyond a few UT. The drain-well junction adds 7.4% to the conductance and takes part of that back.
- On ihp-sg13g2 the channel follows the law as well (6%), and its conductance at V = 0 is 0.99 of I/UT. The hand value of the channel is still 6.5 times the simulated r, because the channel carries only 16% of the conductance at tt, 27 C (next section). The sum of the parts gives 7.5e12 ohm, within 0.4% of the sweep.

## Leakage parts and the drain-well junction

Conductance of one unit at VSD = 0 with VG on VDD, from the model's own currents at VSD = 0 and 1 mV (deck `<kit>/vt.spice`, extracted diffusions). The share is that of the total, which also holds PSP's fixed 1e-15 S on ihp-sg13g2.

| kit | corner | temp (C) | channel (S) | drain-well junction (S) | gate (S) | channel (%) | junction (%) | gate (%) |
|---|---|---|---|---|---|---|---|---|
| sky130A | tt | 27 | 4.35e-14 | 3.47e-15 | 0 | 92.6 | 7.4 | 0 |
| sky130A | ss | 27 | 1.94e-15 | 3.47e-15 | 0 | 35.9 | 64.1 | 0 |
| sky130A | ff | 27 | 8.99e-13 | 3.47e-15 | 0 | 99.6 | 0.4 | 0 |
| sky130A | tt | 85 | 4.73e-12 | 1.42e-12 | 0 | 76.9 | 23.1 | 0 |
| sky130A | ss | 85 | 3.3e-13 | 1.42e-12 | 0 | 18.9 | 81.1 | 0 |
| sky130A | ff | 85 | 6.12e-11 | 1.42e-12 | 0 | 97.7 | 2.3 | 0 |
| ihp-sg13g2 | tt | 27 | 1.09e-14 | 8.89e-15 | 4.59e-14 | 16.3 | 13.3 | 68.9 |
| ihp-sg13g2 | ss | 27 | 1.84e-15 | 8.24e-15 | 1.2e-14 | 8.0 | 35.7 | 51.9 |
| ihp-sg13g2 | ff | 27 | 8.18e-14 | 9.66e-15 | 1.76e-13 | 30.5 | 3.6 | 65.5 |
| ihp-sg13g2 | tt | 85 | 5.58e-13 | 2.37e-12 | 6.83e-14 | 18.6 | 79.1 | 2.3 |
| ihp-sg13g2 | ss | 85 | 1.27e-13 | 2.2e-12 | 1.78e-14 | 5.4 | 93.8 | 0.8 |
| ihp-sg13g2 | ff | 85 | 3.02e-12 | 2.58e-12 | 2.62e-13 | 51.5 | 44.0 | 4.5 |

- The gate-induced part of the drain leakage (GIDL) plays no role. The sky130A model gives none, and on ihp-sg13g2 it is below 1e-40 S at every point.
- The drain-well junction (diode leakage) does dominate at 85 C in several places. On sky130A it is 81% of the conductance at ss and 23% at tt, and on ihp-sg13g2 it is 94% at ss and 79% at tt. At ff the channel still leads (98% on sky130A, 52% against 44% of junction on ihp-sg13g2). The ff section sets the 85 C corner, so a smaller drain diffusion would help the 85 C corner only at ss and tt.
- The sky130A junction does not change with the model section (3.47e-15 S at 27 C in all three), so at ss and 27 C it already carries 64% of the conductance.
- On ihp-sg13g2 the gate current is 52 to 69% of the conductance at 27 C and 87 to 99% at -40 C.

## Not run

- The sf and fs sections, VDD of 0.80 and 0.84 V (the limits files' tt and ff supplies), VB other than 0.55 V, and device B. Device B is drawn like device A, and no mismatch samples were run, so the difference of the gate currents of A and B (an input offset on ihp-sg13g2) is unknown.
- The AC run of the floating gate and the corner with the C_T of the sizing code (1.17 to 1.25 pF in `sizing/qfg.py`). The corners above use C_T = 1.13 pF.
- The rest point with the input pair's own gate leakage on the floating gate.
- The hand value at other sections and temperatures.
- The sweep at ss, -40 C on sky130A is below resolution. Its r at 0 V above comes from the parts of deck `sky130/vt.spice`.
- The extracted netlists are those of the layout in the working tree at the time of the run. They were not rebuilt by `run.py`.
