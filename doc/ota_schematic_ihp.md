# The QFG OTA at transistor level on ihp-sg13g2 (schematic)

The OTA's block description serves both kits, so on ihp-sg13g2 it needed only its own eleven cells drawn there. With them `make` writes `build/ihp-sg13g2/qfg_ota.spice`, which is committed as `views/ihp-sg13g2/qfg_ota.spice` and is the schematic of `qfg_ota` in `signoff/qfg_ota_ihp.toml`. The topology is the one described in "The QFG OTA at transistor level (sky130A)", section Topology. Every unit is its own instance of sg13_lv_nmos or sg13_lv_pmos, no instance carries `m=`, and nothing inside the block is ideal.

On this kit the schematic does not reach its operating point. The floating gates sit off the bias ends that should hold them, and at ss_hot and ff_hot the gate current of M1 and M9 is shown to be what pulls them (F5). At every corner the floating gates of M3 and M7 sit 64 to 173 mV off, that of M9 138 to 553 mV and that of M1 up to 175 mV, so the output stage carries under 1 uA a side instead of 12 uA. At tt and at every -40 C corner ngspice finds no operating point without its transient fallback, and the outputs sit near ground. At ss_hot and ff_hot the loop works, with a gain of 18 to 24 dB.

## The OTA's own cells

Each cell differs from its sky130A description in kit, device and, where the IHP sizes ask, unit size and unit count. Pins, nets, device letters and roles are the same. The sizes are those of `sizing/sizes/ihp-sg13g2.toml`. bias_n, cm_n and rep_m9 have since changed on both kits with the DC loop's active load ("The QFG OTA at transistor level (sky130A)", section The DC loop), and the table gives them as they now stand.

| cell | units on ihp-sg13g2 | units on sky130A | what it copies |
|---|---|---|---|
| bias_n | 24 of 2/2 (A 4, B 16, C 2, G 2) | the same | IBIAS at 0.75 uA a unit, in the 2/2 unit of the nMOS mirror |
| bias_p | 10 of 4/1 (A, B, E 2 each, C 4) | the same | IBIAS at 0.75 uA a unit |
| rep_m1 | 1 of 2/1 | 6 of 2/1 | M1 at its current density, 1.5 uA against 6 uA on four units |
| tail_res | 2 of 0.42/4 | 3 of 0.42/4 | the tail's drain-source voltage (below) |
| rep_m3 | 2 of 3.65/1 | 4 of 4/1 | M3 at its density, 1.5 uA on 7.3 um against I3 = 3.3 uA on 16 um |
| rep_m9 | 10 of 3.75/2 (A, B 4 each, R 2) | 10 of 4/1 | the active load's sources, in M9's unit (first drawn as M9's replica, three of its units at 3 uA) |
| diode_n | 1 of 3/4 | 1 of 2/2 | M7 at its density, 1.5 uA against 12 uA on 24 um |
| out_n | 6 of 4/4 a device | 4 of 4/2 | M7/M8, 24/4 um from the sizing code |
| out_p | 12 of 3.75/2 a device | 16 of 4/1 | M9/M10, 45/2 um from the sizing code |
| cm_n | 72 of 4/1 | the same | the sky130A loop's ratios |
| cm_pair | 16 of 1.25/2 | the same | the sky130A pair, wells per device |

- The sizing code gives M3/M4 a share of 0.55 (3.3 uA) on this kit. The replica gets 1.5 uA from bias_n, so its unit is narrowed to 3.65 um to hold M3's density. Units of 4 um would have set I3 to 3.0 uA.
- The sizing code counts M9/M10 as nine units of 5/2. No pattern of two devices with nine units each is centred, so out_p carries the same 45 um in twelve units of 3.75/2, and rep_m9 keeps that unit.
- out_p keeps L = 2 um, as the sizing code asks. At M9's density the gm/ID tables give 0.51 V of VSG at ss_cold, which leaves 0.25 V to the nMOS that pull VB9P and VB9N down. On sky130A the same needed 0.7 V and out_p went to 1 um.
- bias_p, cm_n and cm_pair keep their sky130A units, which no IHP size covers. The pMOS diode of bias_p needs 0.47 V at ss_cold by the gm/ID tables.
- No IHP rule forced a change. The latch-up tie distance (LU.b, 20 um) is met by the sky130A patterns, which were laid out for the shorter LU.2 of sky130A.

`make check-layout` passes on every cell of both kits (centroid, edge dummies, guard ring, and on ihp-sg13g2 also LU.b and the wide-metal rules). `signoff run signoff/qfg_ota_ihp.toml --only drc,lvs,pex,rebuilt`, run on the cells as they now stand, passes on all 20 cells. DRC finds no violation, LVS matches every device and port (64 devices and 5 ports in bias_n, 222 and 7 in cm_n), extraction gives each cell's wiring, and the 41 committed views equal the rebuilt ones. The OTA itself has no layout, so these checks note it as not laid out.

## The VB1 replica

rep_m1 stands on tail_res, which copies the tail's drain-source voltage under M1. The sizing code holds the tail copy at 0.1 V (case S4). `sh sizing/replica/run.sh ihp-sg13g2` runs the replica alone from the committed views, fed 1.5 uA, at every corner of the locked limits.

| corner | NR with three units (V) | NR with two units (V) | VB1 with two units (V) |
|---|---|---|---|
| tt | 0.103 | 0.136 | 0.442 |
| ss_cold | 0.088 | 0.115 | 0.502 |
| ss_hot | 0.128 | 0.167 | 0.488 |
| ff_hot | 0.117 | 0.154 | 0.384 |
| ff_cold | 0.079 | 0.104 | 0.400 |
| sf_cold | 0.086 | 0.113 | 0.476 |
| fs_cold | 0.081 | 0.107 | 0.425 |

The column of three units comes from the same script on the first drawing of tail_res. Three units, as on sky130A, fall under 0.1 V at every -40 C corner, so tail_res has two units on this kit. VB1 then leaves the pMOS feed 0.26 V at ss_cold, near the 0.27 V that the sizing code gives for the same budget.

## Figures on the schematic

Each figure comes from `signoff sim signoff/qfg_ota_ihp.toml BENCH --corner CORNER --schematic`, with BENCH op, open_loop and loop_dm and CORNER each corner of the locked limits, one run at a time. The circuit is the one with the DC loop's active load ("The QFG OTA at transistor level (sky130A)", section The DC loop), which took bias_n, cm_n and rep_m9 on both kits. The decks are those of the sky130A configuration, unchanged (IBIAS 3 uA, 2 pF on each output, SNP and SNN on the outputs, gmin 1e-18 S). loop_dm also prints fs_loop.

| corner | idd_ua | outp_v | outn_v | ocm_mv | odm_mv | fg1_v | operating point |
|---|---|---|---|---|---|---|---|
| tt | 26.28 | 0.0065 | 0.0065 | -393.5 | -0.0002 | 0.392 | transient fallback |
| ss_cold | 17.59 | 0.0179 | 0.0178 | -362.1 | 0.049 | 0.366 | transient fallback |
| ss_hot | 28.09 | 0.3643 | 0.3644 | -15.7 | -0.090 | 0.364 | direct |
| ff_hot | 31.70 | 0.3960 | 0.3961 | -24.0 | -0.065 | 0.236 | direct |
| ff_cold | 26.38 | 0.0027 | 0.0027 | -417.3 | -0.0001 | 0.416 | transient fallback |
| sf_cold | 21.79 | 0.0077 | 0.0077 | -372.3 | 0.0015 | 0.380 | transient fallback |
| fs_cold | 23.57 | 0.0014 | 0.0014 | -378.6 | 0.0014 | 0.384 | transient fallback |

| corner | gain_db, loop_dm | ugf_mhz | pm_deg | fs_loop | ol_gain_db, open_loop | ol_ugf_mhz | ol_pm_deg |
|---|---|---|---|---|---|---|---|
| tt | -72.13 | no crossing | | 0.238 | -15.18 | no crossing | |
| ss_cold | -105.24 | no crossing | | 0.084 | 2.12 | 0.104 | 121.3 |
| ss_hot | 23.73 | 0.914 | 63.7 | 0.174 | 23.75 | 0.927 | 63.3 |
| ff_hot | 17.80 | 0.874 | 68.6 | 0.124 | 17.77 | 0.886 | 68.3 |
| ff_cold | -84.81 | no crossing | | 0.137 | -21.65 | no crossing | |
| sf_cold | -95.63 | no crossing | | 0.097 | -9.06 | no crossing | |
| fs_cold | -76.39 | no crossing | | 0.087 | -25.47 | no crossing | |

- "transient fallback" means that ngspice's gmin and source stepping failed and its transient fallback gave the point. The state it leaves is not a DC solution. In the probed run at tt (below), which needs the fallback as well, the capacitors on FG1 still carry 1.9 nA.
- A negative gain_db is the loop's magnitude at 1 kHz, under 0 dB. The loop's sign at 1 kHz is the negative-feedback one at every corner (the deck's sense figure is positive), so no figure is printed negative for its sign.
- idd meets its row at every corner (31.7 uA at most, at ff_hot), but at five corners it is read in a state that is not a DC solution, and everywhere it is low because the output stage carries little current (below).
- gain_dm fails at every corner, 23.7 dB at best. ugf_dm fails at every corner, 0.91 MHz at best. pm_dm is met at ss_hot (63.7 degrees) and ff_hot (68.6), the only corners with a crossing.
- fs_loop is 0.08 to 0.24 against the sizing code's 0.61 at tt, because the first stage does not run at its sized currents either.
- The same benches on the first cut of the DC loop (floors in bias_n, rep_m9 as a replica), run before the active load came in, gave the same picture: 24.7 dB, 0.98 MHz and 63.6 degrees at ss_hot, 22.3 dB at ff_hot, and the fallback at tt and at every -40 C corner.

## The loop against the open-loop bench

At ss_hot and ff_hot, the corners where ngspice finds the operating point directly, the two benches agree.

| corner | gain, loop_dm (dB) | gain, open loop (dB) | crossover, loop_dm (MHz) | crossover, open loop (MHz) | pm, loop_dm | pm, open loop |
|---|---|---|---|---|---|---|
| ss_hot | 23.731 | 23.747 | 0.914 | 0.927 | 63.7 | 63.3 |
| ff_hot | 17.797 | 17.775 | 0.874 | 0.886 | 68.6 | 68.3 |

The gain agrees within 0.03 dB and the crossover within 1.5 %, inside the 1 dB and 10 % asked. At tt the comparison cannot be made. Neither bench crosses 0 dB, and their gains at 1 kHz (-72.1 dB in the loop, -15.2 dB open) are read in two different fallback states, one for each circuit.

## The floating gates (F5)

"Sizing of the QFG OTA", section The floating gate against a second simulation, found that on this kit the input pair's gate current pulls a floating gate below VB1, because the pseudo-resistor near 1e12 ohm cannot carry it at a small voltage. In the OTA the same holds for all four QFG pairs. `python3 sizing/floating_gates/run.py` runs the op bench's circuit at every corner from the committed view, prints each floating gate against the bias end of its pseudo-resistor, and reads the currents on FG1 and FG9 through 0 V sources where that run needs no fallback. The sources change ngspice's path to the operating point, so the voltages come from a second run without them. VB9P is no replica since the active load came in, but it is still the bias end of the pseudo-resistor on FG9.

| corner | operating point | FG1 - VB1 (mV) | FG3 - VB3 (mV) | FG7 - VB7 (mV) | FG9 - VB9P (mV) | into M1's gates (pA) | out of M9's gates (pA) | M9 and M10 (uA) | M7 and M8 (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | transient fallback | -60 | +84 | -86 | +497 | | | 0.88 | 0.88 |
| ss_cold | transient fallback | -130 | +98 | -147 | +411 | | | 0.13 | 0.13 |
| ss_hot | direct | -129 | +99 | -164 | +138 | 0.47 | 3.6 | 1.73 | 1.73 |
| ff_hot | direct | -175 | +137 | -173 | +189 | 1.37 | 11.2 | 1.78 | 1.78 |
| ff_cold | transient fallback | +3 | +81 | -64 | +553 | | | 0.50 | 0.53 |
| sf_cold | transient fallback | -97 | +86 | -110 | +458 | | | 0.34 | 0.34 |
| fs_cold | transient fallback | -39 | +117 | -105 | +443 | | | 0.11 | 0.11 |

- The nMOS gates (FG1, FG7) sit below their bias ends and the pMOS gates (FG3, FG9) above, so every device of a QFG pair is turned down. M9/M10 and M7/M8 carry 0.1 to 1.8 uA for both sides together, against 12 uA a side.
- At ss_hot and ff_hot, where the probed run converges directly, 0.47 pA and 1.37 pA flow into the four units of M1, and 3.6 pA and 11.2 pA out of the twelve units of M9. The capacitors on FG1 carry 0.02 pA or less there, so these points are DC solutions, and the pseudo-resistors carry the gate current at 129 to 189 mV.
- Even at 85 C, where the pseudo-resistors conduct more, the gates sit 99 to 189 mV off. M9 has 90 um2 of gate a device, M1 8 um2.
- At tt the op bench's point is a transient state. `sh sizing/floating_gates/settle.sh` lets the same circuit run for 20 s from it. At 2 s and at 20 s the gates agree within 1 mV, and they sit farther off than in the op bench: FG1 239 mV below VB1 (0.213 against 0.451 V), FG3 235 mV above VB3, FG7 197 mV below VB7, and FG9 at 0.545 V, 373 mV above VB9P. The outputs settle at 0.312 V, 88 mV below VCM.

We also ran the tt and ss_hot points once, on the first cut of the DC loop, with a copy of the kit's models whose gate current was switched off (swigate = 0), outside the repository. Both needed the transient fallback and the gates stayed off, so that run settles nothing either way.

We did not change the design for this. A fix needs a path that holds each floating gate against a few pA within tens of millivolts, or much less gate area on the floating gates, and either changes the architecture's QFG pairs, so it is left to the design review.

## The common-mode loop, offset and yield

The benches loop_cm, offset and mc_yield of the sky130A page run here unchanged, from `signoff run signoff/qfg_ota_ihp.toml --only spec` on the schematic with the DC loop's active load:

| bench | corner | figures |
|---|---|---|
| loop_cm | ss_hot | 21.2 dB of loop gain at 1 uHz, crossover 181 Hz, cm_pm_deg 90.3 |
| loop_cm | ff_hot | 9.2 dB, crossover 381 Hz, cm_pm_deg 99.7 |
| loop_cm | tt and the -40 C corners | loop gain -78 to -108 dB at 1 uHz, no crossing; operating point by the transient fallback |
| offset | tt, 40 samples | offset_mv -20.0 to +29.2, sigma 10.9; output common mode 74 to 400 mV under VCM; 6 samples by the transient fallback |
| mc_yield | ss_hot, 40 samples | pass 0 in every sample; gain -42.1 to 23.9 dB; 39 samples cross, at 0.90 to 0.95 MHz |
| mc_yield | ss_cold, 40 samples | pass 0, no crossing in any sample |

- At ss_hot and ff_hot the phase of the common-mode loop leads as it crosses (+89.7 and +80.3 degrees from its value at 1 uHz). The first loop_cm took the margin as 180 degrees plus that phase and printed 269.7 and 260.3, which would have passed a loop of any phase. loop_dm, loop_cm and mc_yield now take 180 degrees less the phase's distance either way; the sky130A figures, whose phase lags, did not move.
- The offset figure is not that of a working OTA: at tt the outputs sit near ground (F5 and the transient fallback), so it stands in `signoff/pending` as such.

## What fails and why

| row | on the schematic | why |
|---|---|---|
| gain_dm | 23.7 dB at ss_hot, 17.8 dB at ff_hot, no crossing at tt and at the -40 C corners | the floating gates sit off their bias ends (F5), so the output stage runs at under 1 uA a side. The sizing code gives 41.5 dB at tt. |
| ugf_dm | 0.91 MHz at ss_hot, 0.87 MHz at ff_hot | the same |
| pm_dm | met at ss_hot (63.7 degrees) and ff_hot (68.6), no crossing elsewhere | the same |
| idd | met at every corner, 31.7 uA at most | five of the seven points are not DC solutions |

- At tt and at every -40 C corner ngspice finds no operating point without its transient fallback. On sky130A this happens at -40 C only ("The QFG OTA at transistor level (sky130A)", section Figures on the schematic).
- The benches loop_cm, offset and mc_yield are not in `signoff/qfg_ota_ihp.toml`, so the rows pm_cm, offset_sigma and mc_yield do not run on this kit.

## Not built or not run

- The OTA's layout on either kit, so no row is judged after extraction.
- Any change of the QFG pairs against F5.
- The sizing code's counts for the replicas and the bias network. The replica units here follow the copies above by hand.
- Extraction of the OTA, and any bench on extracted cells.
