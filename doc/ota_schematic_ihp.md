# The QFG OTA at transistor level on ihp-sg13g2 (schematic)

The OTA's block description serves both kits, so on ihp-sg13g2 it needed only its own eleven cells drawn there. With them `make` writes `build/ihp-sg13g2/qfg_ota.spice`, which is committed as `views/ihp-sg13g2/qfg_ota.spice` and is the schematic of `qfg_ota` in `signoff/qfg_ota_ihp.toml`. The topology is the one described in "The QFG OTA at transistor level (sky130A)", section Topology. Every unit is its own instance of sg13_lv_nmos or sg13_lv_pmos, no instance carries `m=`, and nothing inside the block is ideal.

With the QFG bias elements in place of the pseudo-resistors (revision R1), the schematic reaches its operating point at every corner without ngspice's transient fallback, and every floating gate sits within 6.7 mV of its bias end. The gate current of the thin-oxide QFG devices (F5) asks elements of nanoampere bias to hold the gates, so their high-pass corners lie near and above 1 kHz, and the DC loop through the elements of M9/M10 crosses near 200 kHz. Near 1 kHz that loop takes the differential gain as well, so loop_dm reads -8 to -16 dB there at every corner. The OTA holds its bias on this kit, and its gain waits on the topology and DC loop of the next steps.

## The OTA's own cells

Each cell differs from its sky130A description in kit, device and, where the IHP sizes ask, unit size and unit count. Pins, nets, device letters and roles are the same. The sizes are those of `sizing/sizes/ihp-sg13g2.toml`. bias_n, cm_n and rep_m9 have since changed on both kits with the DC loop's active load ("The QFG OTA at transistor level (sky130A)", section The DC loop), and the table gives them as they now stand.

| cell | units on ihp-sg13g2 | units on sky130A | what it copies |
|---|---|---|---|
| bias_n | 24 of 2/2 (A 4, B 16, C 2, G 2) | the same | IBIAS at 0.75 uA a unit, in the 2/2 unit of the nMOS mirror |
| bias_p | 11 of 4/1 (A, B, E 2 each, C 4, R 1) | the same | IBIAS at 0.75 uA a unit; R feeds the elements' chain |
| rep_m1 | 1 of 2/1 | 6 of 2/1 | M1 at its current density, 1.5 uA against 6 uA on four units |
| tail_res | 2 of 0.42/4 | 3 of 0.42/4 | the tail's drain-source voltage (below) |
| rep_m3 | 2 of 3.65/1 | 4 of 4/1 | M3 at its density, 1.5 uA on 7.3 um against I3 = 3.3 uA on 16 um |
| rep_m9 | 10 of 3.75/2 (A, B 4 each, R 2) | 10 of 4/1 | the active load's sources, in M9's unit (first drawn as M9's replica, three of its units at 3 uA) |
| diode_n | 1 of 4/4 | 1 of 2/2 | M7 at a sixth of its current, 1.5 uA against 9 uA on 24 um (below) |
| out_n | 6 of 4/4 a device | 4 of 4/2 | M7/M8, 24/4 um from the sizing code |
| out_p | 12 of 3.75/2 a device | 16 of 4/1 | M9/M10, 45/2 um from the sizing code |
| cm_n | 72 of 4/1 | the same | the sky130A loop's ratios |
| cm_pair | 16 of 1.25/2 | the same | the sky130A pair, wells per device |

- The sizing code gives M3/M4 a share of 0.55 (3.3 uA) on this kit. The replica gets 1.5 uA from bias_n, so its unit is narrowed to 3.65 um to hold M3's density. Units of 4 um would have set I3 to 3.0 uA.
- The sizing code counts M9/M10 as nine units of 5/2. No pattern of two devices with nine units each is centred, so out_p carries the same 45 um in twelve units of 3.75/2, and rep_m9 keeps that unit.
- out_p keeps L = 2 um, as the sizing code asks. At M9's density the gm/ID tables give 0.51 V of VSG at ss_cold, which leaves 0.25 V to the nMOS that pull VB9P and VB9N down. On sky130A the same needed 0.7 V and out_p went to 1 um.
- bias_p, cm_n and cm_pair keep their sky130A units, which no IHP size covers. The pMOS diode of bias_p needs 0.47 V at ss_cold by the gm/ID tables.
- diode_n was 3/4 um, for 12 uA in M7/M8 on paper. With the floating gates on their bias ends M7/M8 carried 14.2 uA a side at tt, because the sg13_lv_nmos mirror copies high with its drain above the diode (F2), and idd reached 65.4 uA at ff_hot. At 4/4 um they carry 10.6 uA at tt and idd is 57.5 uA at ff_hot.
- The QFG bias elements and their chain (pr_m1, pr_m3, pr_m7, pr_m9, pr_ref_n, pr_ref_p) are typed out by `cells/make_bias_cells.py` from the sizing code's picks (The floating gates, below).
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

From `signoff run signoff/qfg_ota_ihp.toml --only spec` on the schematic view (every bench at every corner of the locked limits, IBIAS 3 uA, 2 pF on each output, SNP and SNN on the outputs). The decks are those of the sky130A configuration. gmin and abstol come from this configuration's `[spice] options` (gmin 1e-13 S, abstol 1e-15 A), a hundred times below the least element conductance that the sizing code reports on this kit (7.7e-10 S, FG1 at ss_hot). No run of any bench needed ngspice's transient fallback.

| corner | idd (uA) | OUTP (V) | output common mode against VCM (mV) | gain_db | ugf (MHz) | pm (deg) | fs_loop | DC loop, cm_dc_db | DC loop crossover (kHz) | cm_pm_deg |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50.4 | 0.389 | -10.5 | -11.8 | 6.18 | 23.9 | 0.514 | 38.9 | 183 | 40.8 |
| ss_hot | 48.9 | 0.367 | -13.5 | -8.4 | 5.09 | 25.8 | 0.557 | 37.7 | 141 | 40.0 |
| ff_hot | 57.5 | 0.413 | -6.6 | -16.2 | 5.74 | 25.1 | 0.257 | 37.0 | 179 | 46.3 |
| ss_cold | 43.1 | 0.368 | -12.1 | -10.0 | 6.79 | 22.6 | 0.548 | 38.9 | 179 | 39.4 |
| ff_cold | 52.2 | 0.412 | -7.7 | -16.5 | 7.77 | 22.2 | 0.429 | 40.3 | 254 | 41.3 |
| sf_cold | 46.2 | 0.370 | -10.5 | -12.4 | 7.03 | 24.0 | 0.493 | 39.0 | 198 | 43.9 |
| fs_cold | 46.3 | 0.370 | -10.4 | -13.2 | 7.29 | 21.1 | 0.474 | 39.4 | 211 | 38.9 |

- The outputs sit within 14 mV of VCM at every corner, and idd meets its row at every corner (57.5 uA at ff_hot).
- gain_db is loop_dm's T at 1 kHz. It is printed negative because T has the positive-feedback sign there, with a magnitude of -8 to -16 dB. The DC loop crosses at 141 to 254 kHz, and it acts on each output alone, so at 1 kHz it holds the outputs against the differential signal too. The loop still crosses 0 dB above it, at 5.1 to 7.8 MHz, with 21 to 26 degrees.
- fs_loop is 0.26 to 0.56, against 0.08 to 0.24 in the second pass, whose first stage did not run at its sized currents.
- pm_cm holds at ff_hot only. The DC loop's crossover near 200 kHz meets the output poles. Its gain is 37 to 40 dB, as on sky130A, and its pole is the element of FG9, near 1.4 nA of bias (The floating gates).
- The second pass, with the pseudo-resistors, needed the fallback at tt and at every -40 C corner, and there its outputs sat near ground. Its gain was 23.7 dB at ss_hot and 17.8 dB at ff_hot, its only crossings.

## The loop against the open-loop bench

`signoff sim signoff/qfg_ota_ihp.toml open_loop loop_dm --corner tt --schematic`:

| corner | gain, loop_dm (dB) | gain, open loop (dB) | crossover, loop_dm (MHz) | crossover, open loop (MHz) | pm, loop_dm | pm, open loop |
|---|---|---|---|---|---|---|
| tt | -11.766 | -11.766 | 6.18 | 6.19 | 23.9 | 25.1 |

The gain agrees within 0.001 dB and the crossover within 0.1 %, inside the 1 dB and 10 % asked.

## The floating gates (F5)

"Sizing of the QFG OTA", section The floating gate against a second simulation, found that on this kit the input pair's gate current pulls a floating gate off VB1 unless the element that holds it conducts enough. In the second pass the pseudo-resistors left the gates 35 to 553 mV off, and the output stage carried under 1 uA a side. The sizing code now holds the gates first (`doc/sizing.md`, QFG bias elements): it asks each gate's shift, the gate current and the element's offset current over its conductance, to stay within 7 mV at every corner, and it ends the chain at nanoamperes on this kit.

| gate | element | replica | chain output | I_PR at tt | corner at tt | corner at ff_hot |
|---|---|---|---|---|---|---|
| FG1/FG2 | pMOS, 8 units of 0.3/10 um in series | 1 unit | 4 in series from stage C | 180 pA | 120 Hz | 237 Hz |
| FG3/FG4 | nMOS, 2 units of 0.3/10 um | 8 units | 4 from stage B | 723 pA | 878 Hz | 1,818 Hz |
| FG7/FG8 | nMOS, 2 units of 0.3/10 um | 2 units | 2 from stage B | 1.45 nA | 2.15 kHz | 2,860 Hz |
| FG9, FG10 | nMOS, 2 units of 0.3/20 um | 1 unit | 2 from stage B | 1.44 nA | 2.90 kHz | 2,702 Hz |

`python3 sizing/floating_gates/run.py ihp-sg13g2` runs the op bench's circuit at every corner from the committed view with this configuration's solver settings (`sizing/floating_gates/results.md`):

| corner | operating point | FG1 - VB1 (mV) | FG3 - VB3 (mV) | FG7 - VB7 (mV) | FG9 - VB9P (mV) | into M1's gates (pA) | out of M9's gates (pA) |
|---|---|---|---|---|---|---|---|
| tt | gmin stepping | -1.9 | +4.0 | -1.2 | +1.9 | 1.56 | 46.6 |
| ss_cold | gmin stepping | -0.7 | +1.3 | -0.3 | +0.7 | 0.67 | 17.6 |
| ss_hot | gmin stepping | -0.9 | +1.8 | -0.6 | +1.0 | 0.73 | 21.3 |
| ff_hot | gmin stepping | -3.1 | +6.5 | -3.5 | +5.2 | 4.38 | 123 |
| ff_cold | gmin stepping | -2.8 | +5.7 | -1.8 | +2.3 | 2.73 | 71.8 |
| sf_cold | gmin stepping | -1.2 | +4.1 | -0.5 | +1.8 | 0.937 | 48.4 |
| fs_cold | gmin stepping | -2.1 | +1.7 | -1.2 | +0.9 | 2.05 | 25.5 |

- Every gate sits within 10 mV of its bias end at every corner, and every point is found by gmin stepping. The nMOS gates (FG1, FG7) sit below their bias ends and the pMOS gates (FG3, FG9) above, as the gate current pulls them.
- The sizing code's shift (`sizing/sizes/budgets.md`) against the gates' offsets above, in mV:

| gate | tt, code | tt, OTA | ff_hot, code | ff_hot, OTA | ff_cold, code | ff_cold, OTA |
|---|---|---|---|---|---|---|
| FG1 | 2.56 | 1.9 | 3.80 | 3.1 | 4.22 | 2.8 |
| FG3 | 4.43 | 4.0 | 5.56 | 6.5 | 6.71 | 5.7 |
| FG7 | 2.22 | 1.2 | 5.94 | 3.5 | 3.12 | 1.8 |
| FG9 | 2.51 | 1.9 | 6.82 | 5.2 | 2.78 | 2.3 |

  The code adds the gate and offset currents as magnitudes, and reads the gate current at the sized density, so it stands above the OTA but for FG3 at ff_hot (5.6 against 6.5 mV). A first pick of 9.6 mV for FG3 sat 11.0 mV off in the OTA, which is why the code's bound is 7 mV.
- The price is the high-pass corners: the least C_T at which the shift and a 100 Hz corner at ff_hot could both hold is 1.5 pF for FG1 (1.15 drawn), 4.3 pF for FG3 (0.30), 22.5 pF for FG7 (0.92) and 32.4 pF for FG9 (1.24). C_T must grow or the QFG devices' gate area shrink, which is the topology's next step (F5).

## The common-mode loop, offset and yield

From the same `signoff run signoff/qfg_ota_ihp.toml --only spec`:

| bench | corner | figures |
|---|---|---|
| loop_cm | every corner | see Figures on the schematic: 37 to 40 dB at 1 uHz, crossover 141 to 254 kHz, cm_pm_deg 38.9 to 46.3 |
| offset | tt, 40 samples | offset_mv -15.9 to +30.6, sigma 11.8; V(VO1) - V(VO2) sigma 4.3 mV; output common mode 38.9 mV under to 15.8 mV over VCM |
| mc_yield | ss_hot, 40 samples | pass 0 in every sample; gain_db -10.0 to -5.9 dB (every sample misses), crossover 4.86 to 5.30 MHz (9 miss), 21.3 to 31.9 degrees (every sample misses), fs_loop 0.49 to 0.65 |
| mc_yield | ss_cold, 40 samples | pass 0 in every sample; gain_db -12.2 to -6.0 dB, crossover 6.34 to 7.21 MHz, margin at most 31.5 degrees (every sample misses gain and margin), fs_loop 0.44 to 0.71 |

- The offset is now that of an OTA at its operating point. As on sky130A it is the DC loop's own mismatch (F9); the first stage's own offset stays at VO1/VO2.
- At ss_hot and ff_hot the phase of the common-mode loop may lead as it crosses. loop_dm, loop_cm and mc_yield take 180 degrees less the phase's distance from its value at 1 uHz, either way.

## What fails and why

| row | on the schematic | why |
|---|---|---|
| gain_dm | -8.4 dB at best (ss_hot), printed negative for its sign at 1 kHz | the DC loop crosses near 200 kHz and holds the outputs at 1 kHz, because the elements that hold FG9/FG10 against their gate current are fast (F5) |
| ugf_dm | met at every corner (5.09 MHz at least, ss_hot) | |
| pm_dm | 21 to 26 degrees | the same loop, and the output stage at 10.6 uA a side |
| pm_cm | met at ff_hot only, 38.9 degrees at worst (fs_cold) | the DC loop crosses near the output poles |
| idd | met at every corner, 57.5 uA at most | |
| offset_sigma | 11.8 mV sigma | the DC loop's mismatch (F9) |
| mc_yield | 0 at ss_hot and ss_cold | every sample misses gain_dm |

## Not built or not run

- The OTA's layout on either kit, so no row is judged after extraction.
- A QFG topology that holds the gates of this kit against their gate current with corners below 100 Hz: larger C_T or QFG devices of less gate area (F5).
- A DC loop that crosses below 30 Hz on this kit (V1).
- The sizing code's counts for the replicas and the bias network. The replica units here follow the copies above by hand.
- Extraction of the OTA, and any bench on extracted cells.
