# Pseudo-resistor pair against the voltage across it

The cell `pseudo_res` (ports `FGA FGB VB`) holds one QFG floating gate on each side. Each device is two 0.5/1 um pMOS units with gate, source and well on VB and the drain on its floating gate. We swept device A from V(FGA) - V(VB) = -0.3 V to +0.3 V with VB at 0.55 V and FGB held on VB, at the tt, ss and ff model sections and at -40, 27 and 85 C, on both kits. R is V/I(FGA) and r is dV/dI at the same point.

With the well on VB the device is not symmetric. For V below zero, VB is the source, VSG is 0 and the current saturates at the leakage I_s within a few UT, so R grows with |V|. For V above zero, FGA becomes the source, VSG equals V and the current grows as I_s (exp(V/UT) - 1), so R falls by about 30 times at +0.1 V against -0.1 V. The small-signal r at 0 V is UT/I_s on both sides and is the figure that sets the QFG high-pass corner at the operating point.

## Setup

- `sky130/sweep.spice` and `ihp/sweep.spice` sweep device A in 1 mV steps over -0.31 to +0.31 V with a DC sweep. The netlist under test is copied into the run folder as `pseudo_res.spice`. It is either our schematic view (`views/<kit>/pseudo_res.spice`) or a copy of `build/extracted/pseudo_res.spice` made by `signoff extract` with `signoff/qfg_ota_sky130.toml` and `signoff/qfg_ota_ihp.toml`. Both were run at every corner and temperature.
- `sky130/vt.spice` and `ihp/vt.spice` hold device A alone (two units) at VSD = 50 mV, print an operating point at VSG = 0 and sweep VSG from -0.1 to 0.5 V in 5 mV steps. A second copy with the extracted diffusions (0.2 um2, 1.8 um per unit) gives the drain-well junction and gate currents. These ran at tt and all three temperatures.
- Every deck sets `.option gmin=1e-18`, four orders of magnitude below 1/r at 0 V at every point (1/r is at least 8e-15 S) and more than 200 times below the smallest conductance on the flat reverse branch (2.2e-16 S at ss, -40 C). abstol is 1e-18 A on sky130A. On ihp-sg13g2 it is 1e-15 A, because PSP sweeps at 1e-16 A and below hung in the transient operating point at ff, 85 C. At tt, 27 C and ss, -40 C the currents at 1e-15 A agree with those at 1e-18 A within 1e-4, and r at 0 V within 0.7%.
- r is the inverse of the least-squares slope over 5 mV either side. A single 1 mV difference on the flat reverse branch carries the solver's tolerance, and the window costs about 2% at 0 V against a 1 mV central difference (tt, 27 C, sky130A).
- `run.py` copies each deck per kit, corner and temperature with the model section (`tt|ss|ff` on sky130A, `mos_tt|mos_ss|mos_ff` on ihp-sg13g2) and `.temp` replaced, runs it under `/tmp/baytiler-pseudo-res` (or `OUT`) beside a copy of the kit's `.spiceinit`, at most three at once with one thread each, and prints the tables below. The extracted copies must be in `EXTRACTED` (by default `/tmp/baytiler-pseudo-res/extracted/<kit>.spice`). The 42 runs take about 90 s.
- `pseudo_res.csv` holds R and r of the extracted netlist at the 12 points of every kit, corner and temperature (216 rows).

## R at 27 and 85 C

Extracted netlist, deck `<kit>/sweep.spice`. The extracted netlist is the figure of record. At 27 and 85 C the schematic view gives the same values within 0.8%, except sky130A ss at 27 C, where the schematic is 5% lower.

| kit | corner | temp (C) | R at -0.1 V (ohm) | R at +0.1 V (ohm) | r at 0 V (ohm) |
|---|---|---|---|---|---|
| sky130A | tt | 27 | 1.28e10 | 4.09e8 | 4.26e9 |
| sky130A | tt | 85 | 3.73e8 | 2.58e7 | 1.36e8 |
| sky130A | ss | 27 | 2.87e11 | 7.65e9 | 9.56e10 |
| sky130A | ss | 85 | 4.66e9 | 2.49e8 | 1.70e9 |
| sky130A | ff | 27 | 6.62e8 | 3.16e7 | 2.20e8 |
| sky130A | ff | 85 | 3.73e7 | 3.65e6 | 1.40e7 |
| ihp-sg13g2 | tt | 27 | 4.17e10 | 9.69e8 | 1.08e10 |
| ihp-sg13g2 | tt | 85 | 2.20e9 | 9.34e7 | 6.67e8 |
| ihp-sg13g2 | ss | 27 | 2.22e11 | 5.07e9 | 5.76e10 |
| ihp-sg13g2 | ss | 85 | 8.58e9 | 3.69e8 | 2.65e9 |
| ihp-sg13g2 | ff | 27 | 6.81e9 | 1.61e8 | 1.77e9 |
| ihp-sg13g2 | ff | 85 | 4.87e8 | 2.11e7 | 1.48e8 |

From 27 to 85 C, r at 0 V at tt falls 31 times on sky130A and 16 times on ihp-sg13g2. That is about 6 and 4 times every 30 C, less than the tenfold in the architecture notes.

## Range

Extracted netlist, -0.3 to +0.3 V, every corner and temperature.

| kit | figure | lowest (ohm) | where | highest (ohm) | where |
|---|---|---|---|---|---|
| sky130A | R | 3.96e5 | ff, 85 C, +0.3 V | 1.03e15 | ss, -40 C, -0.3 V |
| sky130A | r | 1.25e5 | ff, 85 C, +0.3 V | 4.46e15 | ss, -40 C, -0.3 V |
| ihp-sg13g2 | R | 4.29e5 | ff, 85 C, +0.3 V | 2.63e13 | ss, -40 C, -0.3 V |
| ihp-sg13g2 | r | 9.11e4 | ff, 85 C, +0.3 V | 4.13e13 | ss, -40 C, -0.15 V |

On the reverse branch below about -0.15 V at ss and -40 C the current changes by less than 1e-4 a millivolt, so r there is good to a few tens of percent only. R is not affected.

## High-pass corner

The corner 1/(2 pi R C_T) with C_T = 1.13 pF must stay below 1 Hz at 27 C, which needs at least 1.41e11 ohm. Extracted netlist, lowest value over the three sections at each temperature.

| kit | temp (C) | lowest R (ohm) | where | corner (Hz) | lowest r at 0 V (ohm) | where | corner (Hz) |
|---|---|---|---|---|---|---|---|
| sky130A | -40 | 7.05e6 | ff, +0.3 V | 2.0e4 | 4.25e10 | ff | 3.3 |
| sky130A | 27 | 9.94e5 | ff, +0.3 V | 1.4e5 | 2.20e8 | ff | 639 |
| sky130A | 85 | 3.96e5 | ff, +0.3 V | 3.6e5 | 1.40e7 | ff | 1.0e4 |
| ihp-sg13g2 | -40 | 1.57e6 | ff, +0.3 V | 9.0e4 | 9.33e10 | ff | 1.5 |
| ihp-sg13g2 | 27 | 7.31e5 | ff, +0.3 V | 1.9e5 | 1.77e9 | ff | 80 |
| ihp-sg13g2 | 85 | 4.29e5 | ff, +0.3 V | 3.3e5 | 1.48e8 | ff | 954 |

The 1 Hz bound does not hold on either kit at any temperature. The lowest R sits at +0.3 V, where the device is turned on by the swing itself, so it describes how fast a large excursion of the floating gate recovers, not the small-signal corner. The bound belongs to r at 0 V, and that fails too. At tt, 27 C the corner is 33 Hz on sky130A and 13 Hz on ihp-sg13g2, and at ss, 27 C it is 1.5 and 2.4 Hz. To meet 1 Hz at ff, 27 C the pseudo-resistor needs about 640 times more resistance on sky130A and 80 times more on ihp-sg13g2. The first-cut lvt unit of 0.5/1 um is therefore not the device for this role, and the sizing of C_T or of the pseudo-resistor has to change before the QFG corner can be closed.

## Hand value

At tt and 27 C we took VT from the model's `vth` at VSG = 0 and VSD = 50 mV, n from the mean slope of ln I over VSG = 0 to 0.1 V, and the current at VSG = VT from the same sweep (deck `<kit>/vt.spice`). The leakage is then I_s = I0 (W/L) exp(-VT/(n UT)), with I0 (W/L) the current at VSG = VT over (1 - exp(-VSD/UT)). It is compared with the schematic sweep (deck `<kit>/sweep.spice`), which at this point agrees with the extracted netlist within 0.6%.

| kit | VT taken as | VT (mV) | n | I at VSG = VT | I0 W/L | I_s |
|---|---|---|---|---|---|---|
| sky130A | model vth | 399.5 | 1.462 | 44.7 nA | 52.3 nA | 1.35 pA |
| sky130A | model vth + voff | 217.6 | 1.462 | 1.49 nA | 1.74 nA | 5.50 pA |
| ihp-sg13g2 | model vth | 348.6 | 1.247 | 78.9 nA | 92.2 nA | 1.86 pA |

UT is 25.86 mV.

| kit | VT taken as | figure | hand (ohm) | simulated (ohm) | simulated / hand |
|---|---|---|---|---|---|
| sky130A | model vth | R at -0.05 V, V/(I_s (1 - exp(-V/UT))) | 4.34e10 | 8.07e9 | 0.19 |
| sky130A | model vth | r at 0 V, UT/I_s | 1.92e10 | 4.25e9 | 0.22 |
| sky130A | model vth | R at +0.05 V, V/(I_s (exp(V/UT) - 1)) | 6.28e9 | 1.39e9 | 0.22 |
| sky130A | model vth + voff | R at -0.05 V | 1.06e10 | 8.07e9 | 0.76 |
| sky130A | model vth + voff | r at 0 V | 4.70e9 | 4.25e9 | 0.90 |
| sky130A | model vth + voff | R at +0.05 V | 1.54e9 | 1.39e9 | 0.90 |
| ihp-sg13g2 | model vth | R at -0.05 V | 3.14e10 | 2.39e10 | 0.76 |
| ihp-sg13g2 | model vth | r at 0 V | 1.39e10 | 1.08e10 | 0.78 |
| ihp-sg13g2 | model vth | R at +0.05 V | 4.54e9 | 3.65e9 | 0.80 |

- On ihp-sg13g2 the hand value is within a factor of 2 (the simulation is 0.76 to 0.80 of it). The slope is nearly constant there (n is 1.25 from 0 to 0.1 V and 1.28 from 0 to VT).
- On sky130A the hand value taken at the model's vth is 4.5 to 5.3 times too high, so it fails the factor of 2. The lvt pMOS flattens well below vth (n is 1.46 from 0 to 0.1 V, 1.85 from 0.2 to 0.3 V), because BSIM4 places its weak-inversion exponential at vth + voff, and voff is -0.1819 V in this bin (`plowvt_model.40`). With VT = vth + voff the hand value is within a factor of 2 (0.76 to 0.90).
- The remaining gap of 10 to 24% is small against 2, so a factor of 2 in the bench (one unit instead of two, or a lost `m`) would put the ratio at 0.4 to 0.45 or 1.5 to 1.8 and stand out.
- The forward and reverse forms agree equally well, which confirms the exp(V/UT) - 1 law for V above zero with the well on VB.

## Junction and gate leakage

Current of device A at VSG = 0 and VSD = 50 mV, tt, deck `<kit>/vt.spice`.

| kit | temp (C) | as drawn by the netlister | with extracted diffusions | drain-well junction | gate |
|---|---|---|---|---|---|
| sky130A | -40 | 27.4 fA | 10.6 fA | 1.1e-19 A | 0 |
| sky130A | 27 | 6.20 pA | 6.18 pA | 0.20 fA | 0 |
| sky130A | 85 | 209 pA | 209 pA | 90 fA | 0 |
| ihp-sg13g2 | -40 | 30.1 fA | 26.0 fA | 1.0e-19 A | 7.5 fA |
| ihp-sg13g2 | 27 | 2.10 pA | 2.09 pA | 1.3 fA | 13.6 fA |
| ihp-sg13g2 | 85 | 37.8 pA | 37.8 pA | 342 fA | 20.6 fA |

- The drain-well junction does not dominate at 85 C with this device. It is 0.04% of the channel current on sky130A and 0.9% on ihp-sg13g2, because the lvt channel leaks far more. It will matter only once the channel leakage is cut by the factors above.
- On sky130A our netlister gives no diffusion area, and BSIM4 then uses a fixed saturation current of 1e-14 A for each junction, with no temperature dependence. At 27 C that is 0.3% of the current, but at -40 C it is larger than the channel current. The schematic view therefore reads R 2.5 times too low at tt, -40 C and 85 times too low at ss, -40 C. Every sky130A bench on schematic views at the cold corners carries the same error on its zero-area junctions.
- On ihp-sg13g2 the gate-drain tunnelling current of the PSP model is 0.7% of the current at 27 C and 29% at -40 C. It depends on the diffusion geometry, which is why the schematic and extracted views differ by 12 to 32% at -40 C on the reverse branch.

## Not run

- The sf and fs sections, VB other than 0.55 V, and device B. Device B is drawn like device A, and no mismatch samples were run.
- The AC run of the floating gate that the sizing notes ask for, and the high-pass corner with the real C_T from the tables. The corners above use C_T = 1.13 pF.
- The hand value at temperatures other than 27 C and at the ss and ff sections.
- The extracted netlists are those of the layout in the working tree at the time of the run. They were not rebuilt by `run.py`.
