# The QFG OTA at transistor level (sky130A)

The OTA is described once in `blocks/qfg_ota/qfg_ota.toml` as instances of our primitive cells and their nets, and `python3 -m baytiler block` writes its subcircuit with the subcircuits of its cells (`views/<kit>/qfg_ota.spice`, held equal to the rebuilt one). Every unit is its own instance of a kit device, no instance carries `m=`, and nothing inside the block is ideal. IBIAS (3 uA) and the 2 pF loads are the benches' own. The block is netlisted on both kits; this page holds the sky130A figures, and the ihp-sg13g2 ones stand in their own page.

This is the fourth pass of the schematic. The first cut held the outputs at DC with a proportional loop, and its loop gain of 2.9 dB at tt left the outputs 102 mV above VCM at ff_hot. The second pass gave the loop an active load (The DC loop, below). The third held every floating gate with a QFG bias element (revision R1) in place of the pseudo-resistor with its gate on VDD, which conducted near 6e-19 S at ss_cold and left the OTA without an operating point at every -40 C corner (F8). The fourth splits the output's DC control into a fast common-mode loop and a slow differential servo (revision R5, The output's DC control of revision R5, below). Sections that say "first cut", "second pass" or "third pass" hold runs of those passes, kept because the design has not changed where they look or as the record of what the change answered.

## Topology

| part | cells | what it does |
|---|---|---|
| bias | bias_n, bias_p | IBIAS into an nMOS diode; every current is a copy of it (tail 12 uA, replicas, the common-mode tail and the 0.75 uA into the elements' chain) |
| input | input_pair, cap_input, pr_m1 | M1/M2 with C_G from the inputs and C_F1/C_F2 from the opposite outputs; the floating gates held on VB1 |
| VB1 replica | rep_m1, tail_res | a copy of M1 at its current density, diode-connected, on a long triode nMOS that stands in for the tail's drain-source voltage (S4) |
| first-stage load | load_pair, cross_pair, pr_m3, rep_m3 | M5/M6 diodes and the cross-coupled M3/M4, whose gates are coupled through C_F3/C_F4 and held on the VB3 replica |
| output | out_n, out_p, cap_output, pr_m7, pr_m9 (twice), diode_n | M7/M8 and M9/M10, all four gates quasi-floating: coupled from VO1/VO2 through C_G5/C_G6 and C_G9/C_G10 (1.2 pF), held at DC on VB7 and on the servo's nodes VB9P and VB9N; MC7/MC8 beside M7/M8 in out_n |
| QFG bias elements | pr_m1, pr_m3, pr_m7, pr_m9, pr_mc, pr_ref_n, pr_ref_p | each floating gate held on its bias end by N units in series, whose gates sit on a replica of k diode units at a reference current I_PR from a chain of mirrors of IBIAS (`doc/sizing.md`, QFG bias elements) |
| fast common-mode loop | cm_pair, cm_n, rep_m9, cap_output (C_X), pr_mc | a bulk-driven pMOS pair with halves whose wells are SNP, SNN (joined to OUTP, OUTN) and VCM, its mirrors onto the diode node VCMC, and C_X onto FG11, the gate of MC7/MC8 |
| differential servo | servo_pair, servo_p, servo_n, servo_dm | a gate-driven pair in weak inversion on SNP, SNN and VCM, its copies into the active-load nodes VB9P/VB9N, loaded in difference by the diodes of servo_dm |
| power-on reset | cap_por, por_p, por_n, rst_p1 (five times) | a node D lifted with VDD by 1 pF and drained from the reference chain, an inverter into RSTB, switches that tie FG1/FG2, FG7/FG8 and FG11 to their bias ends while RSTB is low, and copies of stage B into the replicas of FG9/FG10 meanwhile |

- M9/M10 do not take their gates from VO1/VO2. A gate on VO1 would copy M5 (L = 0.35 um, for B1) at another length, and F1 showed that the ratio moves 45 % across corners. Their gates are coupled from VO1/VO2 instead, so the stage stays class AB above the QFG corner.
- The wells of cm_pair hang on the outputs and on VCM, which are driven nodes, so their junction current flows into those nodes and not through an element (S2). The wells of the output halves and the gates of the servo's sensing halves are the pins SNP and SNN, joined to OUTP and OUTN outside the block, so that loop_cm and loop_servo can break the loops there.
- The first stage carries no common-mode current, so the ratio of O5 does not move with the loops.
- cap_output holds C_G9/C_G10 at 1.2 pF and C_X at 500 fF; with cap_input the block holds 186 units of 50 fF.

### The QFG bias elements in the OTA

Every element on this kit is the pMOS kind, the sizing code's pick within the kinds that `sizing/plan.toml` allows (`sizing/sizes/sky130A.toml`):

| gate | cell | element | replica | chain output | I_PR at tt |
|---|---|---|---|---|---|
| FG1/FG2 | pr_m1 | 4 units of 0.42/10 um in series | 8 units | 4 in series from stage C | 3.56 pA |
| FG3/FG4 | pr_m3 | 8 units of 0.42/20 um | 8 units | 4 from stage C | 3.56 pA |
| FG7/FG8 | pr_m7 | 8 units of 0.42/10 um | 8 units | 4 from stage C | 3.56 pA |
| FG9, FG10 | pr_m9, once each | 8 units of 0.42/20 um | 8 units | 4 from stage C | 3.55 pA |

- The replica's sink needs VG above VSS, so the pMOS kind fits bias ends high enough for it. VB3 and VB9 fall to 0.06 and 0.04 V at sf_cold and 0.10 and 0.07 V at ss_cold, because the pMOS diodes of the bias need 0.65 to 0.7 V there (F7). At those two corners the sinks of pr_m3 and pr_m9 have no room, VG rests on VSS, and the element holds its gate at the conductance that a VSG of VB gives (The floating gates, below).
- The sizing code first took the nMOS kind for FG3/FG4, whose replica has room at the cold corners. In the OTA its drain junction leaks into the substrate at 85 C and held FG3 20 mV below VB3 at ss_hot, where loop_dm's fs_loop rose from 0.59 to 0.90 (`sizing/floating_gates/run.py` and `signoff run ... --only spec` on that view, not committed). The pMOS kind's junctions leak into its own well on VB3, so the plan now allows FG3 the pMOS kind alone (review R1b).
- The chain takes 0.75 uA from one unit of bias_p (R, alone in the middle row of a three-row array, the only place where one unit is centred). Stage D of the plan feeds no replica on this kit, so `cells/make_bias_cells.py` leaves it out.

## The output's DC control of revision R5

The third pass held the outputs at DC with one bulk-driven loop through the elements of FG9/FG10, in both modes. It crossed near 109 Hz at tt and 2.45 kHz at ff_hot, took gain at 1 kHz and left 27.9 mV of offset sigma. This pass splits the job in two, as revision R5 asks.

| loop | cells | path | what holds it at DC |
|---|---|---|---|
| fast common-mode loop | cm_pair, cm_n, rep_m9, bias_p (F), cap_output (C_X), out_n (MC7/MC8), pr_mc | the bulk-driven pair on SNP/SNN against VCM, its mirrors into the diode node VCMC, C_X (500 fF) onto FG11, the gate of MC7/MC8 beside M7/M8 | nothing: FG11 sits on VB7 through its own element, so at DC MC7/MC8 copy the VB7 diode (3 uA a side beside M7's 9 uA) and the loop acts above the element's corner |
| slow differential servo | servo_pair, servo_p, servo_n, servo_dm, bias_n (T), pr_m9 | a gate-driven nMOS pair in weak inversion (A on SNP, B on SNN, C twice their size on VCM, 47 nA a half), its loads copied twice into the active-load nodes VB9P/VB9N, sinks fed from the reference half, two pMOS diodes from VB9P/VB9N to a common node VM, and the elements of FG9/FG10 (nMOS kind) onto M9/M10 | the servo itself: A against B holds the output difference, A and B against C the common mode |

- The diodes of servo_dm load the difference of VB9P and VB9N and leave their common mode free (VM follows it). Their conductance follows the pair's transconductance over the corners, both in weak inversion, so the servo's gain stays near 30 dB at every corner but sf_cold. The active load alone gave 75 dB at tt in the first trial, which no element corner under 200 Hz can carry.
- The pair senses with its gates, so its mismatch enters one to one (R3). Its loads in servo_p are long units (4/4 um) in moderate inversion, and the diodes of servo_dm are 64 um2 each, because their mismatch current refers to the input through the servo's gain (review W3).
- The servo's reference half on VCM also gives it a common-mode gain near 47 dB at DC, with the negative-feedback sign, so the servo sets the outputs' common mode at DC and the fast loop handles the steps. A fast loop coupled at DC fought the servo's reference: on a trial with MC7/MC8 on VCMC directly, at ss_cold MC7/MC8 were cut off and the output common mode sat 36.6 mV below VCM.
- FG9/FG10 take elements of the nMOS kind (V4, W4): two units of 0.42/10 um in series on 32 replica units, fed 52 pA at tt from 16 pMOS units in series on the chain's stage B. Their drain junction leaks into the substrate at 85 C, and FG9 sits 27 mV below VB9P at ss_hot and 21 mV at ff_hot; the servo moves VB9P to take that up.
- FG3/FG4 take the nMOS kind too (two units in series, 48 replicas, fed by two pMOS units from stage B), whose replica has room where VB3 falls near 0.06 V at sf_cold. At ss_hot FG3 sits 6.2 mV below VB3, and fs_loop stays 0.66 there. A weaker pick of the same kind (shift 12.9 mV in the sizing code) took fs_loop to 0.74 at ss_hot on a trial, over the plan's 0.7, which is why the sizing code now ranks a gate's shift before its replica's room.
- C_G9/C_G10 take revision R2's 1.2 pF. With 600 fF the servo's pole at ff_hot sat too high for the crossover bound, and the larger capacitors also raise the coupling onto M9/M10.
- idd at tt is 49.3 uA against 48.7 uA in the third pass. The servo and the diode of VCMC add about 3 uA, and the old loop's copies into VB9P/VB9N now feed VCMC; MC7/MC8 take 3 uA of M7's 12 uA at the VB7 copy.

### Trials

The trials ran on netlists typed from copies of the committed view with the new parts added as kit devices (a script in /tmp, not committed), with the configuration's models, solver settings and the benches' decks, by ngspice at each corner. Each line is one change of the circuit.

| trial | change | what it showed |
|---|---|---|
| t1 | the old loop's nodes joined into VCMC onto MC7/MC8; servo with an active load and elements of the nMOS kind (16 units in series, I_PR from stage D) | servo gain 75 dB at tt, crossover 189 Hz at tt and 5 kHz at ff_hot; stage D's pMOS units leak more than their current at ff and 85 C |
| t2 | I_PR from 16 pMOS units in series on stage B, an nMOS pseudo-resistor between VB9P and VB9N | the element of 32 units leaks so much at 85 C that FG9 leaves VB9P by 0.35 V at ff_hot, and the servo's node runs to VDD |
| t3, t4 | elements of two units; fast loop coupled through C_X | crossover 820 Hz at tt with the inputs on VCM; the nMOS pseudo-resistor's replica has no room at ff_hot, where VB9P is high |
| x, y | the two pMOS diodes of servo_dm in place of the pseudo-resistor, fed from the reference half | servo gain 30 to 35 dB at every corner but sf_cold, crossover under 200 Hz |
| y2, y3 | servo_dm's diodes and the loads of servo_p larger | offset sigma over 40 samples at tt from 3.91 to 2.89 and 2.39 mV |
| y6, y7 | FG3 on the nMOS kind, FG11 on its own element | FG3 within 1 mV of VB3 at ss_hot with four replicas, which cost 0.7 dB at tt through FG3's higher corner |
| B | VCMC's diode at a third of the conductance and MC7/MC8 twice as large | the fast loop's plateau 20 dB at tt but 32 dB at ss_cold, where its own margin falls to 9 to 20 degrees with the inputs on VCM; not kept |

### Figures at every corner

From `signoff run signoff/qfg_ota_sky130.toml` on commit 8ca4995 (the schematic view, IBIAS 3 uA, 2 pF on each output), with three columns from copies of its decks run by hand on the same view: loop_dm with the elements of FG9/FG10 replaced by 1e15 ohm ("held"), loop_cm with the inputs on VCM, and the first stage's common-mode path W2 (a copy of loop_cm's probe in the feedback wires, with SNP and SNN held on the outputs' DC through 1 GH onto 1 F). No run of any bench needed ngspice's transient fallback.

| corner | idd (uA) | outputs' common mode (mV) | gain_db | held | ugf (MHz) | pm (deg) | fs_loop | servo gain (dB) | servo ugf (Hz) | servo pm (deg) | servo_fb pm (deg) | pm_cm, fed back | pm_cm, on VCM | cm_error (mV) | W2 at 1 kHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 49.3 | +4.3 | 42.52 | 42.36 | 6.53 | 44.6 | 0.583 | 28.6 | 70.7 | 94.0 | 81.8 | 104.4 | 133.0 | -4.2 | -0.58 |
| ss_cold | 38.4 | -10.2 | 44.15 | 44.04 | 6.47 | 39.7 | 0.620 | 25.1 | 38.5 | 95.1 | 76.4 | -85.6 | 103.9 | -14.2 | -0.99 |
| ss_hot | 49.0 | +6.8 | 44.63 | 44.44 | 5.59 | 44.2 | 0.664 | 27.7 | 79.6 | 90.7 | 58.4 | 107.8 | 135.1 | -3.2 | -0.54 |
| ff_hot | 55.7 | +15.6 | 30.10 | 29.92 | 4.28 | 68.4 | 0.201 | 29.2 | 145.1 | 86.3 | 17.1 | 149.9 | 89.0 | +7.1 | -0.30 |
| ff_cold | 48.4 | +2.8 | 43.17 | 43.29 | 8.08 | 41.7 | 0.610 | 29.9 | 119.7 | 95.3 | 94.9 | -96.5 | 131.3 | -2.8 | -0.74 |
| sf_cold | 32.3 | -17.7 | 39.89 | 39.80 | 5.89 | 40.3 | 0.494 | 20.6 | 21.5 | 97.2 | 68.2 | -72.5 | 99.3 | -18.8 | -1.57 |
| fs_cold | 44.5 | 0.0 | 43.94 | 43.91 | 7.24 | 40.6 | 0.624 | 28.4 | 74.6 | 94.7 | 84.1 | -90.0 | 97.3 | -7.7 | -0.88 |

- The servo no longer takes gain. loop_dm reads within 0.2 dB of the same view with FG9/FG10 held at every corner (-0.13 to +0.18 dB), where the third pass lost 1.2 dB at tt and 5.4 dB at ff_hot to its DC loop. The servo's own loop (loop_servo, inputs on VCM) crosses at 21.5 to 145 Hz with 86 degrees or more. The third pass's gain at 1 kHz was 40.7 dB at tt; this one reads 42.5 dB, from C_G9/C_G10 of 1.2 pF.
- idd stays at or below 55.7 uA (ff_hot).
- ugf_dm is met on this schematic view at every corner but ff_hot. With the drawn cells' extracted views in the block it fails at tt and at most corners. A copy of loop_dm run by hand on that netlist at tt (the sign-off's netlists, rc on the MOS cells and c on the arrays, with the power-on reset) reads 38.3 dB at 1 kHz and finds no 0 dB crossing below 1 GHz, which is not yet explained. The other corners are not run here.
- The offset over 40 fixed-seed samples at tt is 2.91 mV sigma (-5.3 to +6.1 mV), against 27.9 mV in the third pass. The row binds across corners, and the same seeds give 4.14 mV at ss_cold, over the row's 4 mV, and 2.69 to 3.30 mV at ss_hot, ff_hot, ff_cold and fs_cold. At sf_cold every sample reaches its operating point only through ngspice's transient fallback, so no figure stands there (`signoff sim ... offset --schematic --samples 40` on the view with the power-on reset, `signoff/pending`). At tt the outputs' common mode over the same samples runs from -1.9 to +9.1 mV about VCM. The first stage's own offset at VO1/VO2 is 3.71 mV sigma (4.4 mV in the third pass). The sizing code's estimate reads 3.91 mV at tt, 34 % over, because it reads the servo's gain low (25.6 dB against 28.6 dB; `doc/sizing.md`, The output's DC control of revision R5).
- mc_yield is 0 of 40 at ss_hot and at ss_cold. Every sample misses gain_dm (41.9 to 48.7 dB at ss_hot, 41.3 to 47.7 dB at ss_cold) and pm_dm (38.4 to 48.8 and 32.4 to 46.4 degrees), which the first cut's output stage sets. None misses ugf_dm, fs_loop (0.77 at most) or the swing (the outputs 0.358 to 0.393 V).
- cm_step settles at every corner, with no output at a rail. The outputs' common mode 50 us after the step sits within 10 mV of VCM at five corners and at -14.2 and -18.8 mV at ss_cold and sf_cold. There the outputs' common mode at DC is where the servo's reference half balances its copies, and its sinks at VB9P sit at 0.04 to 0.09 V, short of saturation (VB9P is VDD less M9's VSG, F7). The same holds at the operating point (-10.2 and -17.7 mV), and at ff_hot the op reads +15.6 mV where the step reads +7.1 mV 50 us after it.

### Crossovers against the sizing code

The sizing code's crossovers (`sizing/sizes/budgets.md` from `python3 sizing/ota.py` on the same commit) against the benches. loop_cm's crossover is where |T| falls through 0 dB for the last time, with the inputs fed back (the bench) and on VCM (a copy of its deck run by hand).

| corner | servo, code (Hz) | loop_servo (Hz) | fast loop, code (kHz) | loop_cm, fed back (kHz) | loop_cm, on VCM (kHz) | servo's common mode, code (Hz) |
|---|---|---|---|---|---|---|
| tt | 67.7 | 70.7 | 425 | 140 | 98.1 | 809 |
| ss_cold | 97.2 | 38.5 | 552 | 323 | 316 | 1260 |
| ss_hot | 38.8 | 79.6 | 396 | 124 | 91.4 | 425 |
| ff_hot | 39.4 | 145 | 265 | 35.6 | 1.82 | 420 |
| ff_cold | 98.9 | 120 | 488 | 184 | 128 | 1260 |
| sf_cold | 107 | 21.5 | 611 | 353 | 355 | 1380 |
| fs_cold | 88.3 | 74.6 | 418 | 76.7 | 1.70 | 1130 |

- The servo's crossover agrees within 5 % at tt, so a factor of 2 there would show. It runs 2 to 5 times off at ss_hot, ff_hot, ss_cold and sf_cold: the code reads the servo's gain 3 to 5 dB low at the warm corners (it reads the sink at 0.1 V and the diodes of servo_dm at their nominal current) and high at ss_cold and sf_cold, where the pair's tail and the sinks at VB9P have no room, and at the hot corners FG9 sits 21 to 27 mV under VB9P, where its element conducts more than the table's figure at rest (`doc/sizing.md`, The output's DC control of revision R5).
- The code's one-pole crossover of the fast loop reads 1.7 to 4.3 times loop_cm's with the inputs on VCM at tt, ss_hot and the cold corners. At ff_hot and fs_cold the fast loop stays under 0 dB in the bench, so the last crossing on VCM is that of the servo's common-mode path near 1.7 kHz, which the code puts at 420 and 1130 Hz.
- With the inputs fed back, loop_cm crosses where the first stage's common-mode path has turned the return ratio's sign at the -40 C corners; those crossings are not the fast loop's.

### The first stage's common-mode path

W2 of the design review foresaw it: with the outputs fed back to the inputs, a common-mode rise at the outputs lifts FG1/FG2 through C_G, the tail's output conductance passes more current, VO1/VO2 fall, and M7 and M9 push the outputs further up. The column W2 above is that loop's gain with SNP and SNN held, whose negative real part is the positive-feedback sign. It reaches -0.99 at ss_cold and -1.57 at sf_cold at 1 kHz, and -1.4 and -2.1 at 10 Hz. The third pass's view reads the same at sf_cold (-1.51), so the path belongs to the first stage, not to the new loops.

- Where the path passes one, the return ratio that loop_cm reads at SNP/SNN turns its sign across the path's band, and its margin reads negative at ss_cold, ff_cold, sf_cold and fs_cold. With the inputs on VCM the same loops read 88.9 degrees or more at every corner. The third pass's loop_cm could not see the path, because its DC loop crossed below it.
- The fast loop reads only -3 to +5 dB over its band on this schematic (loop_cm with the inputs on VCM, at 10 kHz; its diode node VCMC carries 1.5 uA and sets a low gain), so it does not outweigh the path at the cold corners. A trial with VCMC's diode at a third of its conductance and MC7/MC8 twice as large read 20 dB at tt, but 32 dB at ss_cold, where its own margin fell to 9 to 20 degrees with the inputs on VCM. It was not kept.
- The path follows the tail's output conductance. A trial with bias_n's unit at 8/4 um (the tail saturated at the cold corners) took W2 at sf_cold from -1.59 to -0.91 and left it at -0.35 at tt; 4/4 um gave -1.40. Neither was kept, because bias_n would grow eight and four times. The sizing code reads the path at every corner (`doc/sizing.md`) and the plan has no bound for it yet.

### What this pass does not reach

- pm_cm as loop_cm reads it, at the four -40 C corners, because of the first stage's common-mode path (above).
- cm_error at ss_cold and sf_cold (-14.2 and -18.8 mV), because the servo's sinks at VB9P have no room there on the first cut's output stage. The sizing code puts VB9P at 0.126 V or more at sf_cold with revision R2's M9 of 480/1 um.
- servo_fb_pm at ff_hot (17.1 degrees against 45). In the unity-gain OTA the differential loop holds the outputs above the high-pass corner of FG1 (67 Hz at ff_hot, where the pMOS element of FG1 leaks), so near the servo's crossover there the servo sees a second pole. Its own margin (loop_servo) is 86 degrees there.
- gain_dm, pm_dm and mc_yield, which the first cut's output stage sets (revision R2 is the next step).
## Power-up

At power-up every floating gate starts where its coupling capacitors leave it, far from the bias end of its element (FG1 near 0.07 V against VB1 at 0.65 V at tt, FG9 near 0.7 V against VB9P). An element returns its gate quickly from one side only. From the other side its stack carries its saturated current, about G UT, so FG1 climbs at about 0.1 V/s at tt. Without help the OTA keeps its outputs at VSS for most of a second and then cycles between the rails (`signoff sim signoff/qfg_ota_sky130.toml startup --corner tt --schematic` on the view without the reset: both outputs at 41 mV after 1.5 s). A power-on reset therefore holds the floating gates while the bias and the servo come up.

| part | cell | what it does |
|---|---|---|
| timer | cap_por, por_n (K) | 1 pF from VDD to the node D lifts D with VDD; K, eight units in series on the chain's stage C diode (PRC), drains it at about 1.7 pA |
| inverter | por_p (P, four units in series), por_n (N) | RSTB, low while D is above its threshold |
| ties | rst_p1 (FG1 and FG2 on VB1, FG7, FG8 and FG11 on VB7) | pMOS switches of one unit of 0.42/10 um with their gates on RSTB and their wells on the bias end, so that at DC their junctions see no voltage |
| faster FG9/FG10 | por_p (S, T, W, V), por_n (Z, U) | during the reset half a unit of the chain's stage B (about 0.35 nA) into VG9 and VG10, the replicas of the elements of FG9 and FG10, so that those elements conduct about seven times their own; afterwards Z and U sink it to VSS |

- FG3/FG4 are not tied. Their elements are the strongest of the block (a corner near 80 Hz), and FG3 reaches VB3 within about 50 ms of power-up on its own. A tie of the nMOS kind, the only kind with room under VB3 at the cold corners, leaks into the substrate at 85 C, and with such a tie in the block `sizing/floating_gates/run.py` read FG3 9.9 mV below VB3 at ss_hot and ff_hot (6.2 and 5.7 mV without it) and loop_dm read fs_loop 0.715 at ss_hot against 0.664, over the plan's 0.7.
- FG9/FG10 are not tied. The servo acts on M9/M10 through them, and a stiff tie puts its slow pole in the kilohertz, where the servo oscillated in a trial with ideal 10 Mohm ties. A faster element keeps the servo working during the reset. At thirty times VB9P rang at ss_hot in a trial, and the OTA fell back when the reset ended; at seven times it does not.
- D falls at a few mV per millisecond, the inverter has one stage and its pMOS is weak, so RSTB rises over milliseconds. The charge that the switches' gates couple onto the floating gates is then taken up while the switches still conduct.
- After the reset the switches stand at VSG = VB - VDD (-0.09 V at ss_cold, -0.23 V at ff_hot for FG1), and W and V at VSG = VG9 - VDD (-0.16 V at ff_hot). The copies into Y9/Y10 add 0.7 nA to idd.
- The reset is not started again by a dip of VDD or an overload of the outputs while the OTA runs. D sits at VSS then, and a dip only couples it below VSS and back.

The startup bench (`benches/qfg_ota/startup.sp`, our own row startup of at most 1000 ms) ramps VDD, VCM and IBIAS from 0 V in unity-gain feedback with 2 pF on each output, and reads the time after which both outputs stay within 10 mV of their DC values up to 1.5 s. From `signoff run signoff/qfg_ota_sky130.toml` on the schematic view:

| corner | 10 us ramp (ms) | 1 ms ramp (ms) |
|---|---|---|
| tt | 59.5 | 59.6 |
| ss_cold | 97.0 | 97.8 |
| ss_hot | 64.9 | 65.5 |
| ff_hot | 173.2 | 173.9 |
| ff_cold | 53.1 | 53.8 |
| sf_cold | 114.2 | 114.9 |
| fs_cold | 64.5 | 65.3 |

- The OTA settles within 174 ms at every corner, against the row's 1000 ms. At ff_hot the outputs leave the band for a moment when the reset ends, near 170 ms; elsewhere they are at their DC values before it ends.
- The bench runs 1.5 s, not fifty of the slowest floating-gate time constants that the plan names, because the reset puts every gate on its bias end. A copy of the deck run by hand over 10.5 s at tt on the same view, with the sign-off's solver settings, reads 59.5 ms, with both outputs 0.4 uV from their DC values at 10.5 s.
- With the reset in the block every other row reads as before within 0.05 dB, 0.02 MHz, 0.7 degrees and 0.1 mV, with the same seeds for the offset (2.91 mV sigma at tt), but for the servo (same run): its crossover at ff_hot is 141.1 Hz against 145.1 Hz, and servo_fb_pm reads 51.5 degrees at ss_hot against 58.4 and 16.9 at ff_hot against 17.1. The switches' leakage at VSG = VB1 - VDD raises FG1's high-pass corner at the hot corners, which servo_fb_pm feels. idd is 55.75 uA at ff_hot.
- `sizing/floating_gates/run.py` on the view with the reset: every floating gate within 0.1 mV of its bias end at every corner but FG3/FG4 (6.2 mV at ss_hot, 5.7 mV at ff_hot) and FG9/FG10 (27 and 22 mV), as without it but FG9 at ff_hot (21 mV).
- The bench has not yet been run on the block with every cell's extracted view.

## Solver settings

Every bench takes gmin and abstol from the configuration's `[spice] options` (gmin 1e-16 S, abstol 1e-15 A), stated there once, and no deck sets its own. The sizing code's least element conductance on this kit is 1.19e-12 S (FG7 at ss_cold, `sizing/sizes/budgets.md`), so a gmin at or below 1.2e-14 S stands a hundred times under it, and `tests/test_benches.py` holds that bound. In the third pass the elements of FG3 and FG9 had no replica room at ss_cold and sf_cold and conducted near 1.4e-16 S, so gmin held those gates in part. Their elements are now of the nMOS kind, with room at every corner.

The op bench's circuit with gmin at 1e-18 S (copies of its deck run by hand) lands every floating gate and bias end within 0.003 mV of the run at 1e-16 S at tt, ss_hot, ff_hot, ff_cold and fs_cold. At ss_cold and sf_cold gmin and source stepping fail at 1e-18 S, and the transient fallback ends on another state. The cause is the ring's dummy stacks, whose inner diffusions float between two gates held off (74 nets named D_R<row>C<column>): with 1e13 ohm from each to its bulk, every corner lands within 0.003 mV at 1e-18 S with no fallback. gmin stays at 1e-16 S until the drawing ties those diffusions (F8 in `signoff/pending`).

No deck carries a `.nodeset` any more. The old ones placed the floating gates for ngspice, and the elements now give every gate a DC path of its own.

## Figures on the schematic (third pass)

From `signoff run signoff/qfg_ota_sky130.toml --only spec` on the third pass's schematic view (every bench at every corner of the locked limits, IBIAS 3 uA, 2 pF on each output). No run of any bench needed ngspice's transient fallback.

| corner | idd (uA) | OUTP (V) | output common mode against VCM (mV) | gain_db | ugf (MHz) | pm (deg) | fs_loop | DC loop, cm_dc_db | DC loop crossover | cm_pm_deg |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48.7 | 0.386 | -14.0 | 40.7 | 6.84 | 47.3 | 0.589 | 40.8 | 109 Hz | 127.0 |
| ss_hot | 48.2 | 0.366 | -13.6 | 40.5 | 5.60 | 49.9 | 0.592 | 41.1 | 257 Hz | 110.9 |
| ff_hot | 53.4 | 0.396 | -24.4 | 23.6 | 4.47 | 68.8 | 0.191 | 34.5 | 2.45 kHz | 125.7 |
| ss_cold | 39.5 | 0.361 | -19.0 | 43.7 | 6.90 | 44.8 | 0.629 | 36.8 | 6.1 mHz | 95.1 |
| ff_cold | 48.1 | 0.406 | -13.9 | 41.6 | 8.51 | 44.5 | 0.621 | 40.6 | 268 Hz | 136.6 |
| sf_cold | 32.1 | 0.342 | -38.3 | 39.3 | 6.34 | 42.7 | 0.501 | 24.7 | 0.46 mHz | 93.9 |
| fs_cold | 45.5 | 0.346 | -33.6 | 43.2 | 7.67 | 44.8 | 0.632 | 32.3 | 92.1 Hz | 120.8 |

- Every corner now has its operating point, and every row is measured at all seven. The second pass had none at the four -40 C corners (F8).
- The outputs sit within 39 mV of VCM at every corner. The unity-gain frequency meets its row at every corner but ff_hot (4.47 MHz). The gain (55 dB) and the phase margin (55 degrees) are met at none, and pm_cm at all.
- At tt and ss_hot the gain is within 0.13 dB of the second pass (40.8 and 40.6 dB), and at ff_hot it fell from 28.3 to 23.6 dB. The DC loop now crosses at 109 Hz at tt and 2.45 kHz at ff_hot, against 0.485 and 364 Hz through the old pseudo-resistors, and it acts on each output alone, so near 1 kHz it takes differential gain as well. The element of FG9 leaks through its units at a VSG near zero at ff and 85 C (VG9 0.6 mV below VB9P), which no element of the sizing code's candidates avoids (`sizing/sizes/budgets.md`, 1,732 Hz at ff_hot). The loop needs less transconductance (V1), which is the DC loop's next step.
- At ff_hot M5 still leaks so much that it carries its current at a VSG of 65 mV, VO1 sits at 0.776 V and fs_loop falls to 0.19 (Where the gain goes).
- idd stays under 60 uA at every corner (53.4 uA at ff_hot). The chain and its feed add 0.8 uA.
- At sf_cold and ss_cold the DC loop's crossover falls to milliHertz, because the elements of FG9/FG10 have no room there (Solver settings).

### The floating gates

`python3 sizing/floating_gates/run.py sky130A` runs the op bench's circuit at every corner from the committed view with the configuration's solver settings (`sizing/floating_gates/results.md`). Every floating gate sits within 0.1 mV of its bias end at every corner, and every point is found directly or by gmin stepping. The room of each replica's sink is VG - VSS:

| corner | VB1 | VB3 | VB7 | VB9P | room of pr_m1 | pr_m3 | pr_m7 | pr_m9 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.646 | 0.355 | 0.545 | 0.312 | 0.604 | 0.286 | 0.503 | 0.244 |
| ss_cold | 0.670 | 0.105 | 0.589 | 0.073 | 0.366 | 0.000 | 0.285 | 0.000 |
| ss_hot | 0.655 | 0.334 | 0.538 | 0.290 | 0.636 | 0.297 | 0.519 | 0.253 |
| ff_hot | 0.612 | 0.581 | 0.503 | 0.535 | 0.612 | 0.581 | 0.503 | 0.534 |
| ff_cold | 0.634 | 0.351 | 0.559 | 0.313 | 0.511 | 0.203 | 0.436 | 0.165 |
| sf_cold | 0.587 | 0.057 | 0.522 | 0.036 | 0.226 | 0.000 | 0.161 | 0.000 |
| fs_cold | 0.680 | 0.331 | 0.606 | 0.296 | 0.627 | 0.252 | 0.553 | 0.218 |

- The kit's MOS models carry no gate current (`igcmod` and `igbmod` are 0), and at -40 C the junctions leak almost nothing, so a gate stays on its bias end even where its element has no room. The price is time: near 1.4e-16 S on 0.80 pF for FG9 at ss_cold.
- At ff_hot every replica's VG sits within 1 mV of its bias end, because the units leak more at zero VSG than I_PR asks. The element's conductance there is its units' own, not I_PR's (The common-mode loop, below).

## The loop against the open-loop bench

`signoff sim signoff/qfg_ota_sky130.toml open_loop loop_dm --corner tt --schematic` (inputs driven in antiphase, no feedback, against the unity-gain loop with the double-injection probe in both wires, T = (Tv Ti - 1)/(Tv + Ti + 2)). The probe's formula was checked on a single loop of known return ratio (a VCVS of -100 with 1 kohm out into 10 kohm, T = 90.91 by hand and 90.91 from the probe).

| corner | gain, loop_dm (dB) | gain, open loop (dB) | crossover, loop_dm (MHz) | crossover, open loop (MHz) | pm, loop_dm | pm, open loop |
|---|---|---|---|---|---|---|
| tt | 40.735 | 41.005 | 6.84 | 6.96 | 47.3 | 48.0 |

The gain agrees within 0.3 dB and the crossover within 2 %, inside the 1 dB and 10 % asked. In the second pass the two agreed within 0.01 dB at tt. The DC loop now crosses at 109 Hz, and with the outputs fed back to the inputs in loop_dm its common-mode path also reaches M9 through the first stage, which the open-loop bench lacks. The inputs of the OTA are the C_G plates, so with OUTP on INN the feedback factor is one.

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

## Toward more gain: first trials of revision R2

Revision R2 chooses the gain topology by runs. These are the first trials, on sky130A and three on ihp-sg13g2, through temporary configurations on copies of the committed schematic view (not committed). Each row is `signoff sim <copy of signoff/qfg_ota_sky130.toml> op loop_dm loop_cm --corner C --schematic` at tt, ss_hot, ff_hot, ss_cold and sf_cold. The trials marked "held" replace the elements of FG9/FG10 by an ideal 1e15 ohm to VB9P and VB9N, which puts the DC loop's crossover near 20 uHz, so that loop_dm's gain at 1 kHz reads the amplifier without the DC loop. That is a study bound, not a design.

| trial | sized by | gain_db tt | ss_hot | ff_hot | ss_cold | sf_cold | pm tt (deg) | fs_loop tt |
|---|---|---|---|---|---|---|---|---|
| as committed | the sizing code | 40.7 | 40.5 | 23.6 | 43.7 | 39.4 | 47.3 | 0.589 |
| as committed, held | the sizing code | 41.9 | 41.8 | 29.0 | 43.9 | 39.4 | 47.3 | 0.589 |
| C: C_G5 x 3, C_G9 x 2 | the sizing code's gain for 900 and 1200 fF | 44.3 | 43.8 | 28.8 | 46.6 | 42.4 | 51.0 | 0.589 |
| C, held | | 45.1 | 44.6 | 32.6 | 46.7 | 42.4 | 51.0 | 0.589 |
| A: M3 and M5 of one unit and gm/ID, L = 0.35 um | the sizing code with M5 given M3's unit and gm/ID (share 0.4, M3 16/0.35, M5 24/0.35 at M3's density, the VB3 replica 10/0.35) | 38.5 | 39.3 | 28.3 | 40.4 | 38.8 | 51.5 | 0.514 |
| A, held | | 39.7 | 40.3 | 33.6 | 40.6 | 38.8 | 51.4 | 0.515 |
| B, nMOS side only, held | by hand from the gm/ID tables: a 4/1 cascode unit above each M7 unit (32/1 a side, gm/ID 20 at 12 uA), VC7 from one bias_p unit into a 0.42/4 diode | 46.5 | 46.0 | 33.9 | 48.1 | 43.7 | 43.6 | 0.589 |
| C and B's nMOS side, held | as C and B | 48.7 | 47.9 | 36.5 | 50.1 | 45.9 | 47.8 | 0.589 |
| A, C and B's nMOS side, held | as A, C and B | 46.4 | 46.5 | 41.1 | 46.8 | 45.4 | 51.7 | 0.515 |

- Held, the committed schematic reads 41.9 dB at tt, and the sizing code 42.1 dB (0.2 dB apart). The DC loop takes 1.2 dB of it at tt and 5.4 dB at ff_hot.
- C buys 3.2 dB at tt for 1.2 pF more a side (48 more MIM units, about 3,900 um2 on arrays already over their budget), as the sizing code's alpha7 and alpha9 give (44.4 dB at tt from the code, 45.1 held). ff_hot stays low, because M5 leaks there.
- A tracks its ratio over the corners (fs_loop 0.37 at ff_hot against 0.19) and lifts ff_hot to 33.6 dB held, but it loses 2.2 dB at tt, and the sizing code puts VSG5 + 0.2 V 2 mV over VDD and M1's drain-source at 0.098 V at sf_cold (B1). At L = 0.5 and 1 um the code gains up to 3 dB at tt and misses B1 by 80 and 135 mV.
- B on its nMOS side adds 4.6 dB at tt with M7's drain at 0.11 to 0.18 V and VC7 at 0.61 to 0.69 V at the four corners probed (tt, ss_cold, sf_cold, ff_hot; the op decks of the trial with these nodes printed, by hand), which leaves its pMOS feed 0.07 V at ss_cold. Its phase margin falls to 43.6 degrees at tt, and the compensation has not been derived again for it.
- The pMOS side of B was not run. By the gm/ID tables a pMOS cascode at 12 uA needs a VSG of 0.63 V at sf_cold even at 512/1 um (0.66 V at 256/1), and M9 below it 0.12 V, so its gate would sit at 0.01 V against VSS at 0.76 V (F7). A replica bias has no room for it at sf_cold and ss_cold.
- On ihp-sg13g2 a hold of 1e15 ohm leaves FG9 to its gate current (20 to 120 pA), and the outputs fall to ground, so the trials there hold FG9/FG10 by an ideal 1e12 H instead: a short at DC that carries the gate current and, with C_T, resonates near 0.15 Hz. On sky130A that hold reads 41.889 dB at tt against 41.892 dB with the resistor. Held so, the ihp-sg13g2 schematic reads 28.9 dB at tt, 29.8 at ss_hot, 24.4 at ff_hot, 30.1 at ss_cold and 28.6 at sf_cold, against the sizing code's 37.2 dB at tt, and trial C reads 34.1 dB at tt. The element of FG7/FG8 on this kit has its corner at 2.15 kHz at tt (`doc/ota_schematic_ihp.md`, The floating gates), so at 1 kHz M7 has lost most of its coupling, which the code's gain does not count.
- On ihp-sg13g2, whose pMOS needs less VSG at the cold corners, B fits on both sides. A trial with a cascode of 48/1 um a side above M7 (12 units of 4/1, gates on VC7 from one bias_p unit into an sg13_lv_nmos diode of 0.5/4) and of 90/1 um a side below M9 (24 units of 3.75/1, gates on VC9 from one bias_n unit through an sg13_lv_pmos diode of 0.5/2), sized by hand from the gm/ID tables and held by 1e12 H, reads 58.1 dB at tt, 57.0 at ss_hot, 53.2 at ff_hot, 60.6 at ss_cold and 59.1 at sf_cold, against 28.9 dB at tt held without it. M7 keeps 0.13 to 0.20 V and M9 0.16 to 0.21 V across them, and each cascode 0.21 to 0.24 V, at tt, ss_cold and ff_hot (the op decks with these nodes printed, by hand). VC9 sits at 0.14 V at ss_cold, which is the room of its sink. The loop's phase margin there is about 12 degrees at tt, read by hand from the phase at the crossover (-527.6 degrees, which is -167.6 on the branch of the phase at 1 kHz); loop_dm then printed -347.6, because in the held trial the loop's phase at 1 Hz lies on another branch. loop_dm now reads the margin on the branch of the phase at 1 kHz, where the gain is read and the loop's sign is known (`tests/test_benches.py` turns a stand-in's phase by two whole turns below 1 kHz and reads the plain stand-in's margin). The compensation was not derived again, and the DC loop's gain rose from 39 to 65 dB with the cascodes (V2).
- Together they add up: C with B's nMOS side reads 48.7 dB at tt, and with A as well the least corner rises to 41.1 dB (ff_hot) while tt falls to 46.4. These are the three attempts so far, and none reaches 55 dB at any of the five corners run. At 0.76 V the first stage keeps about 8 dB under the ratio bound, and the output stage's resistance is that of M9 once M7 is cascoded, whose length the cold headroom holds at 1 um. The study goes on with the pMOS bias (F7), which every cascode and replica on this kit meets at the cold corners, and with the DC loop of R3, which a cascode makes faster by its own gain.

## The gain topology of revision R2

The second round of trials takes every candidate's devices from the sizing code (`python3 sizing/ota.py` on a copy of `sizing/plan.toml` with the candidate's topology; `doc/sizing.md`), and runs them on copies of the committed schematic view at tt, ss_hot, ff_hot, ss_cold and sf_cold with `signoff sim <copy of the configuration> op loop_dm loop_cm --corner C --schematic`, four corners at a time (a study script in /tmp, not committed). Each copy replaces out_n and out_p by the code's M7 and M9 units, puts the code's cascode units between them and the outputs, feeds each cascode gate from one unit of bias_p (VC7) or bias_n (VC9) into the code's diode, adds MIM units of the kit's cap_output to C_G5/C_G6 and C_G9/C_G10, resizes diode_n in the drawn ratio to M7, and for a tracking load replaces load_pair, cross_pair and rep_m3 (the replica rounded to whole units). "Held" again puts FG9/FG10 on 1e15 ohm (sky130A) or 1e12 H (ihp-sg13g2) to VB9P and VB9N, so that loop_dm reads the amplifier without the DC loop. No run needed ngspice's transient fallback.

| trial | kit | gain_db tt | ss_hot | ff_hot | ss_cold | sf_cold | pm tt (deg) | ugf tt (MHz) | fs_loop tt | DC loop gain tt (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed, held | sky130A | 41.9 | | 29.0 | | | 47.3 | 6.84 | 0.589 | 40.8 |
| cascodes both sides (Bnp), held | sky130A | 51.0 | 50.2 | 35.5 | 52.8 | 47.6 | 20.3 | 5.35 | 0.589 | 55.8 |
| Bnp, C_G5/C_G9 900/1200 fF (C), held | sky130A | 56.3 | 55.1 | 41.0 | 57.9 | 52.9 | 29.1 | 6.06 | 0.589 | 55.8 |
| Bnp and C, elements of FG9/FG10 in | sky130A | 53.9 | 52.3 | 35.8 | 57.1 | 52.2 | 29.1 | 6.06 | 0.589 | 55.7 |
| Bnp, C, tracking load at L = 1 um, gm/ID 15, held | sky130A | 56.0 | 53.8 | 51.5 | 29.5 | 21.6 | 29.7 | 6.03 | 0.534 | 55.8 |
| Bnp, C, tracking load at L = 0.5 um, gm/ID 15, held | sky130A | 55.6 | 54.3 | 49.3 | 50.9 | 42.8 | 30.7 | 6.07 | 0.560 | 55.8 |
| Bnp, C, tracking load at L = 0.5 um, gm/ID 18, held | sky130A | 59.2 | 58.0 | 48.7 | 59.1 | 55.2 | 24.6 | 6.24 | 0.692 | 55.8 |
| **the same at the committed sizes, held** | sky130A | **59.3** | **58.1** | **48.8** | **59.2** | **55.2** | 24.7 | 6.26 | 0.692 | 55.8 |
| Bnp, held | ihp-sg13g2 | 56.9 | 54.9 | 51.8 | 59.7 | 58.2 | 5.6 | 6.04 | 0.514 | 64.4 |
| Bnp and C, held | ihp-sg13g2 | 61.6 | 59.8 | 56.0 | 64.6 | 63.0 | 18.7 | 6.48 | 0.514 | 64.4 |
| Bnp and C, elements of FG9/FG10 in | ihp-sg13g2 | -3.7 | -0.6 | -8.2 | -2.1 | -4.3 | 18.6 | 6.48 | 0.514 | 64.2 |
| Bnp, C, tracking load at L = 1 um, gm/ID 17, held | ihp-sg13g2 | 62.6 | 60.6 | 56.8 | 65.8 | 64.2 | 16.6 | 6.54 | 0.534 | 64.4 |
| **the same at the committed sizes, held** | ihp-sg13g2 | **61.4** | **59.9** | **56.0** | **64.6** | **63.1** | 20.5 | 6.31 | 0.475 | 64.4 |
| Bnp, C, tracking load at L = 0.5 um, gm/ID 20, held | ihp-sg13g2 | 60.8 | 59.0 | 55.6 | 63.7 | 62.3 | 9.3 | 7.02 | 0.540 | 64.4 |

The trials before the two in bold took the cascodes' unit counts unrounded (28/1 and 300/0.5 um on sky130A, 20/1 and 60/1 um on ihp-sg13g2). The rows in bold are the committed sizes of `sizing/sizes/`, whose cascodes take the steps of a drawn pair (four or eight units) with k set again so that the headroom budgets hold as before: on sky130A M7 60/2 um (15 units), M9 480/1 um (120 units), the nMOS cascode 32/1 um with a 0.73/4 um diode at k = 11, the pMOS cascode 288/0.5 um with a 12/2 um diode at k = 6, M3 64/0.5 and M5 80/0.5 um (I3 2.67 uA with the VB3 replica at nine units); on ihp-sg13g2 M7 44/4 um, M9 45/2 um as drawn, the cascodes 16/1 and 64/1 um with diodes of 0.33/4 and 0.8/2 um at k = 12 and 10, and M5 16/1 um beside M3's 16/1 (I3 2.7 uA with the VB3 replica at two units of 4.44/1). The ihp-sg13g2 trial before it kept the drawn replica's I3 of 3.0 uA. idd stays at or below 52.1 uA (sky130A) and 54.8 uA (ihp-sg13g2) at every corner of every cascoded trial.

### The choice

Both kits take the same topology: a cascode on each side of the output stage, the larger coupling capacitors, and the tracking first-stage load.

- The cascodes give the most. On sky130A they add 9.1 dB at tt to the held committed schematic, and C another 5.3 dB. On ihp-sg13g2 they take the held gain from 28.9 to 56.9 dB at tt (the committed view's 28.9 dB is in Toward more gain), and C adds 4.7 dB.
- The pMOS cascode fits on sky130A, which the first trials' table reading did not allow, because the code puts it wide and short (288/0.5 um at gm/ID 18) and biases it from a diode of its own kind. The diode's VSG follows the corner, so VC9 is 0.35 V at tt and 0.035 V at sf_cold in the code (the sink of VC9 misses its 0.1 V by 65 mV there). In the trial VC9 reads 0.031 V at sf_cold, and the chosen trial reads 55.2 dB there.
- The tracking load keeps the first stage alive at ff_hot on sky130A: fs_loop 0.48 there against 0.19 with the 0.35 um diode, and 48.8 dB against 41.0. At L = 1 um M5 takes so much VSG at the cold corners (B1) that the first stage collapses there (fs_loop 0.03 at sf_cold, 21.6 dB). At L = 0.5 um the gm/ID 18 step (lower density) keeps sf_cold at 55.2 dB where gm/ID 15 reads 42.8 dB. On ihp-sg13g2 the tracking load adds 0.8 dB at ff_hot and 1.0 dB at tt at the drawn I3 of 3.0 uA; at the code's 2.7 uA it reads as the diode load did (56.0 dB at ff_hot).
- C costs 24 more MIM units a side (1.2 pF a side; 48 units, about 3,900 um2 on sky130A at 81 um2 a site) on arrays already over the area budget, for 4.7 to 5.3 dB.

### What the choice does not reach

- sky130A, ff_hot: 48.8 dB held against 55 dB. M5 of this kit's pMOS cannot keep both its VSG below VDD less 0.2 V at sf_cold (B1) and above its saturation at ff_hot: over the corners its VSG at one current density spans more than that window (`sizing/sizes/budgets.md`, M5 diode's VSG over its saturation, -69 mV at ff_hot). Four attempts at the least corner: 41.0 dB (diode load, ff_hot), 21.6 dB (tracking at 1 um, sf_cold), 42.8 dB (tracking at 0.5 um and gm/ID 15, sf_cold) and 48.7 dB (the choice, ff_hot; 48.8 dB at the committed sizes). The row stays unmet with 48.8 dB as the best figure.
- ihp-sg13g2, ff_hot: 56.0 dB held at the committed sizes against the aim of 58 dB, above the row's 55 dB. The element of FG3/FG4 has its corner near 1.4 kHz at ff_hot (F5), so at 1 kHz C_F3 couples less and fs_loop falls to 0.24 there.
- The phase margin: 14 to 37 degrees on sky130A and 16 to 24 degrees on ihp-sg13g2 over the five corners of the trials at the committed sizes, against 55 degrees. The cascodes' source nodes (M9's 480 um drain and the pMOS cascode's source) and the wider output devices bring poles near the crossover. A resistor in series with C_C, tried on a copy of the chosen sky130A trial (an ideal resistor in the study copy; the build would use a kit resistor), gives at tt 30.2, 38.2, 48.8, 52.6 and 46.9 degrees for 2, 5, 10, 14 and 20 kohm (crossover 6.2 to 9.1 MHz); with 10 kohm 54.1, 55.9, 44.2 and 34.8 degrees at ss_hot, ff_hot, ss_cold and sf_cold. The compensation is derived in the next step, when the stage is drawn.
- The DC loop: the cascodes raise its gain from 40.8 to 55.8 dB on sky130A and to 64.4 dB on ihp-sg13g2, as review case V2 foresaw (the sizing code reads 56.4 and 61.4 dB at the committed sizes). With the elements of FG9/FG10 in place it crosses at 43 Hz at tt and 10.5 kHz at ff_hot on sky130A, where pm_cm falls to -9.8 degrees, and it takes 2.4 dB at tt and 5.2 dB at ff_hot from the gain at 1 kHz; on ihp-sg13g2 it crosses near 120 kHz and holds the gain at 1 kHz below 0 dB. A DC loop whose crossover stays under 30 Hz in both modes (revision R3) must come before this topology can meet the row.
- The offset and mc_yield rows were not run on the trials.

### The sizing code against the trials

loop_dm on the trials against the sizing code's figures for the same devices (`sizing/sizes/budgets.md` for the chosen ones; the others from the code on the trial's plan, with I3 of the drawn first stage where it is kept):

| trial | corner | gain, code (dB) | gain, loop_dm (dB) | ratio, code | fs_loop | ugf, code (MHz) | ugf, loop_dm (MHz) |
|---|---|---|---|---|---|---|---|
| committed, held | tt | 43.1 | 41.9 | 0.591 | 0.589 | 7.42 | 6.84 |
| Bnp and C, held | tt | 56.4 | 56.3 | 0.591 | 0.589 | 7.52 | 6.06 |
| Bnp and C, held | ff_hot | 52.0 | 41.0 | 0.431 | 0.193 | 6.68 | 4.02 |
| Bnp, C, tracking at 0.5 um and gm/ID 15, held | tt | 55.7 | 55.6 | 0.564 | 0.560 | | 6.07 |
| Bnp, C, tracking at 0.5 um and gm/ID 15, held | ff_hot | 50.6 | 49.3 | 0.389 | 0.469 | | 5.74 |
| **the choice at the committed sizes, held** | tt | 57.5 | 59.3 | 0.641 | 0.692 | 7.52 | 6.26 |
| **the choice at the committed sizes, held** | ff_hot | 52.1 | 48.8 | 0.469 | 0.481 | 6.69 | 5.55 |

- On the chosen trial the code reads 1.8 dB low at tt and 3.3 dB high at ff_hot, outside the 1.5 dB asked, and its ratio 7 % low at tt (2.5 % at ff_hot). At tt the trial's op (the run deck of op with the devices' operating points printed, by hand) puts M1 at 5.6 uA and M5 at 2.96 uA, against the code's 6 and 3.3 uA: the tail mirror at its drain of 0.17 V copies 11.2 uA for 12, which the code does not model (it takes the bias network as ideal, `baytiler:study:bias_sizing`). With the trial's currents the ratio by hand is 0.711 against 0.692 from loop_dm. A tail current lowered by the mirror's gds/ID times the difference of its drain voltages was tried in the code and not kept: with the tail at the plan's 0.1 V (0.167 V in the trial) it gives 5.38 uA for M1 against 5.6, reads 60.8 dB at tt for the chosen trial (1.5 dB high) and 59.2 dB for the diode-load trial against 56.3 dB, so it traded one miss for another.
- At ff_hot M5 is out of saturation in every trial (a VSG of 65 mV in the diode-load trials on sky130A), and M3 beside it on VO1 is too: in the diode-load trial M3 carries 1.9 uA of its 3 uA and M5 3.8 uA (the ff_hot op printed by hand), and the ratio by hand from those devices is 0.20 against 0.19 from loop_dm. The code's tables stop at VDS = 0.1 V and do not follow a device below it, so the code flags the case by its saturation budget of M5 instead of reading its gain.
- The first trials with the diode load and with the tracking load at gm/ID 15 agree within 0.1 dB and 1 % at tt; the earlier model's floor current under M5 (1 uA of M11/M12, which the schematic does not have) is gone.
- The unity-gain frequency is a one-pole estimate with the output stage's share of C_C: 8 % high on the committed view at tt and 20 % to 24 % high on the cascoded trials, whose extra poles it leaves out.
- On ihp-sg13g2 the code reads 64.2 dB at tt for the committed sizes with no element corners, against 61.4 dB from loop_dm. For the Bnp and C trial it reads 67.9 dB with no element corners and 56.4 dB with the corners of FG1, FG3 and FG7 counted at 1 kHz (120 Hz, 882 Hz and 2.15 kHz at tt, FG9 held), against 61.6 dB; the trial lies between the two. The elements' conductances in the OTA are not those of the table that the code reads them from, which this step did not resolve.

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

For revision R2 the fault was run again on copies of the two trials at the committed sizes (FG9/FG10 held), with the C_F units of cap_input repeated (`signoff sim ... loop_dm` on each copy, by a study script; not committed). Figures as drawn in brackets:

| kit | corner | fs_loop | gain_db | ugf (MHz) | pm (deg) |
|---|---|---|---|---|---|
| sky130A | tt | 0.829 (0.692) | 63.6 (59.3) | 6.08 (6.26) | 23.6 (24.7) |
| sky130A | ss_hot | 0.823 (0.691) | 62.2 (58.1) | 5.15 (5.31) | 28.4 (28.8) |
| sky130A | ff_hot | 0.584 (0.481) | 50.1 (48.8) | 5.41 (5.55) | 36.6 (37.1) |
| sky130A | ss_cold | 0.817 (0.676) | 63.5 (59.2) | 5.68 (5.84) | 15.6 (17.6) |
| sky130A | sf_cold | 0.723 (0.592) | 58.0 (55.2) | 5.09 (5.19) | 10.9 (14.4) |
| ihp-sg13g2 | tt | 0.603 (0.475) | 62.4 (61.4) | 6.09 (6.31) | 19.5 (20.5) |
| ihp-sg13g2 | ss_hot | 0.632 (0.509) | 60.9 (59.9) | 5.00 (5.19) | 23.6 (24.2) |
| ihp-sg13g2 | ff_hot | 0.364 (0.244) | 56.6 (56.0) | 5.77 (5.97) | 21.3 (22.3) |
| ihp-sg13g2 | ss_cold | 0.645 (0.513) | 65.7 (64.6) | 6.54 (6.79) | 15.1 (16.4) |
| ihp-sg13g2 | sf_cold | 0.596 (0.465) | 64.1 (63.1) | 6.88 (7.13) | 16.0 (17.4) |

The sizing code reads the ratio 0.641 to 0.767 at tt on sky130A and 0.684 to 0.803 on ihp-sg13g2, over the plan's 0.7 at every corner of ihp-sg13g2 and at every corner but ff_hot (0.563) of sky130A (`python3 sizing/ota.py` on a copy of the plan with c_f1 doubled, at the committed sizes). Again no locked row fails on the fault alone: fs_loop stays below 1, and gain_dm and pm_dm fail as drawn. It stays in `signoff/pending` with these figures.

## The DC loop

The outputs have no DC path from the floating gates, so the DC loop alone sets them. The first cut copied each output half's current into a diode-connected replica of M9 above a floor from bias_n. A diode has a low resistance, so the loop gain was the bulk pair's small transconductance times that resistance: 2.9 dB at tt, below 0 dB at ff_hot. The loop balanced where the pair's halves carried whatever current the floors and mirrors asked for, and with the weak body effect each 1 % of current took about 3.4 mV between the wells.

The second pass takes the diodes and the floors out. rep_m9 is now a pMOS mirror: a diode R carries half the reference half's current (copied by G in cm_n) and A and B source twice that into VB9P and VB9N. cm_n pulls each node down with twice its output half's current. Each node is then a high-resistance node that balances where its half carries half the reference half's current, whatever the tail and the corner, and the elements of FG9 and FG10 carry its voltage to the gates of M9 and M10.

| figure | first cut | active load (second pass) |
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

The wells of the DC loop's error pair are the block's pins SNP and SNN, which every bench joins to OUTP and OUTN (a user of the block does the same). `benches/qfg_ota/loop_cm.sp` puts the balanced probe of loop_dm in those two wires, between the outputs, which are this OTA's sense node, and the wells, and injects in phase in both, so that it opens the common-mode loop and leaves the differential one closed. The figures at every corner are in Figures on the schematic: pm_cm holds at every corner (93.9 degrees at least, sf_cold), and the crossover runs from 0.46 mHz at sf_cold to 2.45 kHz at ff_hot.

The loop acts through the elements of FG9/FG10, so its crossover is the loop gain times their pole. Through the old pseudo-resistors (near 1.4e-14 S at tt, almost all drain junction) it crossed at 0.485 Hz at tt and 364 Hz at ff_hot in the second pass. The elements conduct I_PR/(N k UT) at tt (about 2.4e-12 S), and at 85 C their units leak at zero VSG, so the crossover is 109 Hz at tt and 2.45 kHz at ff_hot.

The sizing code gives the loop gain at DC and the crossover through the element's pole (`sizing/sizes/budgets.md`, FG9). At tt, against loop_cm:

| figure | sizing code | loop_cm | loop_cm with the inputs on VCM |
|---|---|---|---|
| loop gain at DC (dB) | 40.3 | 40.8 | 40.8 |
| crossover (Hz) | 50.3 | 109 | 35.6 |

- The gain agrees within 0.5 dB, so a factor of 2 in it would show.
- The crossover reads 2.2 times the code's in loop_cm. loop_cm keeps the outputs fed back to the inputs, so a common-mode step at the outputs also reaches the floating gates of M1/M2 through C_G, moves the tail and VO1/VO2 in common mode, and comes to FG9 through C_G9 above the corner of FG1. With the inputs held on VCM instead (a copy of the run deck with `vfp` and `vfn` on VCM, by hand) that path is open and the crossover is 35.6 Hz, 0.71 times the code's. The code models the loop through FG9 alone.
- In the second pass the code's one-pole estimate read 0.29 Hz against 0.485 Hz, 0.6 times, for the same reason.

Hand estimate at tt of the second pass, from the devices' small-signal values of an operating point on the schematic (the loop_cm deck of that run with `@m...[gm]`, `[gmbs]`, `[gds]`, `[gbd]` and `[cgg]` printed, run by hand), kept for the loop gain, which the elements did not change:

- A common-mode step on both wells changes each unit of the output halves by gmbs (0.515 uS a unit) less its share of the tail, which the fixed tail spreads over all sixteen units: each output half (four units) moves by 2 gmbs and the reference half (eight units) by -4 gmbs.
- At VB9P, cm_n pulls down with twice the output half's change, 4 gmbs, and rep_m9 sources the reference half's change (half of it copied by G, twice that by A), -4 gmbs: 8 gmbs = 4.12 uS in all.
- VB9P is loaded by the output conductance of four rep_m9 units (0.111 uS each) and sixteen cm_n copies (0.037 uS each), 1.04 uS, so it moves 3.96 V a volt.
- Sixteen M9 units (10.1 uS each) drive the output against four M7 units (0.375 uS each) and sixteen M9 units (0.216 uS each): 32.6 V a volt. T0 = 129 (42.2 dB), against 40.8 dB from the probe.

The bench's logic is tested on a stand-in with a common-mode loop of 20 dB and a pole at 1 Hz (`tests/test_benches.py`): it reads 20.0 dB, a crossover within 1 % of the hand 9.95 Hz and a margin of 95.7 degrees, and a loop of 0.9 gives no crossover and a void run.

## The differential servo and the common-mode step

A fast common-mode loop acts on both sides alike, and a slow differential servo acts on the two sides in opposite senses through FG9/FG10, whose bias elements give it its slow pole. Both sense the outputs through SNP and SNN, so a bench can break either loop at those pins. Three benches read them on sky130A. The locked limits hold no row for either loop, so the four rows below are our own, written beside the locked rows in the sky130A configuration. The ihp-sg13g2 configuration does not run these benches yet.

| bench | wiring and stimulus | figures |
|---|---|---|
| loop_servo | the inputs on VCM, the balanced probe of loop_cm in the SNP and SNN wires injected in antiphase, swept from 1 uHz at 50 points a decade | servo_dc_db (at 1 uHz), servo_ugf_hz (the last fall through 0 dB), servo_pm_deg |
| loop_servo_fb | the same probe with the OTA in unity-gain feedback | servo_fb_dc_db, servo_fb_ugf_hz, servo_fb_pm_deg |
| cm_step | unity-gain feedback as in loop_dm, VCM stepped from VDD/2 - 50 mV to VDD/2 in 1 ns at 1 us, 50 us of transient after the step from the operating point | cm_error_mv, cm_settle_us (10 mV band), outp_end_v, outn_end_v, cm_drift_mv (over the last 5 us) |

| row | figure | limit |
|---|---|---|
| servo_ugf | loop_servo.servo_ugf_hz | at most 200 Hz |
| servo_pm | loop_servo.servo_pm_deg | at least 60 deg |
| servo_fb_pm | loop_servo_fb.servo_fb_pm_deg | at least 45 deg |
| cm_error | cm_step.cm_error_mv | -10 to +10 mV |

- loop_servo opens the servo's loop with the OTA's own differential loop open (the inputs on VCM), as loop_dm's probe in the feedback wires leaves the servo closed round the output stage. Its crossover therefore sets what the servo takes from the gain that loop_dm reads at 1 kHz, and the 200 Hz of servo_ugf keeps that under 0.2 dB.
- loop_servo_fb reads the same loop with the feedback wires closed. Above the coupling corner of the inputs the OTA's own differential loop then divides the servo's loop gain, as it does for a user of the OTA in unity gain, and puts a second low pole into the servo's loop. Its margin tells whether the two loops ring together.
- Both print servo_dc_db (or servo_fb_dc_db) and the margin negative when the loop has the positive-feedback sign at 1 uHz, and a loop that never crosses 0 dB voids the run.
- cm_step steps VCM and not a current into the outputs. The loop must then move the outputs by 50 mV whatever their output resistance, and the run ends at the VCM of the other benches.
- A cm_step run is void when an output ends within 0.1 V of either rail, when the common mode moves by more than 1 mV over the last 5 us, or when it never leaves the band after the step, so that the settling measure finds nothing.

### On the third pass's schematic

From `signoff sim signoff/qfg_ota_sky130.toml loop_servo cm_step --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,sf_cold,fs_cold --schematic`, one run of each bench at each corner of the locked limits, on the third pass, whose DC loop acted through FG9/FG10 in both modes. loop_servo was then the deck that is now loop_servo_fb (feedback wires closed). The figures of this pass are in The output's DC control of revision R5. The common mode's move is its value at the end of the transient less its value at the operating point, both read from the run's log. OUTP and OUTN end within 0.01 mV of each other at every corner.

| corner | servo_dc_db | servo_ugf_hz | servo_pm_deg | cm_error_mv | cm_settle_us | OUTP at the end (V) | move of the common mode (mV) | cm_drift_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 40.97 | 0.748 | 29.0 | -40.3 | 5.58 | 0.360 | 23.7 | 0.446 |
| ss_cold | 36.96 | 0.00428 | 39.9 | void | void | 0.317 | 5.2 | 0.061 |
| ss_hot | 41.30 | 2.35 | 37.7 | -38.8 | 7.40 | 0.341 | 24.7 | 0.567 |
| ff_hot | 34.72 | 72.6 | 32.9 | -41.5 | 9.31 | 0.378 | 33.3 | 0.628 |
| ff_cold | 40.79 | 0.880 | 31.3 | -37.2 | 5.05 | 0.383 | 26.6 | 0.415 |
| sf_cold | 24.84 | 0.000471 | 88.6 | -35.1 | 18.9 | 0.345 | 49.5 | 0.002 |
| fs_cold | 32.47 | 0.391 | 20.8 | -72.8 | 3.26 | 0.307 | 12.2 | 0.418 |

- servo_ugf is met at every corner, and servo_pm at sf_cold alone. The schematic has no servo of its own, and its DC loop's differential path crosses far below loop_cm's common-mode crossover (0.748 against 109 Hz at tt).
- cm_error is missed at every corner where it is measured. Within the 50 us the outputs follow VCM by 5.2 to 49.5 mV of the 50 mV, so the error holds the unsettled part of the step beside the DC error of the op bench (-14.0 mV at tt, Figures on the schematic). At ss_cold the common mode never leaves the 10 mV band around its value at the end, so the settling measure finds nothing and the run is void.
- At tt the common mode moves 0.446 mV over the last 5 us, under the 1 mV at which cm_step voids the run, although the DC loop crosses at 109 Hz there. That test catches a loop still moving fast at the end of the window and not a slow tail, so on this schematic cm_settle_us is read against a common mode that is still on its way.
- `signoff run signoff/qfg_ota_sky130.toml --only spec`, run after these benches were added, printed the same figures for both benches at every corner, and its spec group is open with every failed item on the pending list.
- We searched every run log of both benches, in both runs, for "transient". The only hits are ngspice's heading "Initial Transient Solution" above cm_step's operating point, so no run needed the transient fallback.

### Tests of the benches' logic

`python3 -m pytest -q tests/test_benches.py` runs both decks on the stand-in OTAs, which now carry a differential servo of their own (a gain and a pole from SNP - SNN back onto the outputs in antiphase) and a common-mode pole that may lie in the right half-plane, clamped so that a runaway ends on a rail.

- loop_servo on a servo of 60 dB with a pole at 1 Hz, behind a main loop of gain 9 that divides it by 10 above the coupling corner, reads 60.0 dB, 99.998 Hz against the hand 99.995 Hz and 90.50 degrees against the hand 90.49. Crossovers near 199 and 201 Hz and margins of 60.57 and 59.53 degrees fall on either side of the rows. A servo of the wrong sign prints -60.0 dB and a margin of -89.5 degrees, and a servo of 0.9 never crosses and voids the run.
- cm_step on a loop of 9 that closes with 1 us reads 2.00 mV and 1.5035 us against the hand 2 mV and 1.504 us. Errors of 9.9 and 10.1 mV in both signs fall on either side of the row. A pole in the right half-plane drives both outputs to a rail and voids the run, as does each output in turn at 0.099 V from VSS or from VDD, while 0.101 V does not. Drifts of 0.975 and 1.049 mV over the last 5 us fall on either side of the 1 mV, and a stand-in without a common-mode loop leaves the settling measure with nothing to find and voids the run.

## Offset

`benches/qfg_ota/offset.sp`, from `signoff run signoff/qfg_ota_sky130.toml --only spec` (40 fixed-seed mismatch samples at tt, the row offset_sigma).

The architecture's bench injects current into FG1 and FG2 until the differential output is zero and refers the gate difference to the input by C_T/C_G. On this schematic that servo has nothing to null. Every gate of the OTA is quasi-floating, so at DC no path runs from the floating gates to the outputs: in a trial of the servo at tt on the first cut (run by hand on the deck of `signoff sim ... offset`, not a bench), 1 fA into FG1 moved FG1 - FG2 by 4.8 mV and the output difference by under 20 uV. In a capacitive feedback loop the block alone sets the output at DC, so the offset that the loop sees is the output difference that the DC loop leaves, and with a feedback factor of one the input-referred offset equals it. The bench therefore wires the OTA in unity gain, as loop_dm does, and prints V(OUTP) - V(OUTN) as offset_mv. The method stands in `signoff/pending` as a departure from the architecture.

| run | offset_mv | V(VO1) - V(VO2) (mV) | output common mode against VCM (mV) |
|---|---|---|---|
| tt, no mismatch | 0.001 (first cut) | 0.000 | -14.0 |
| tt, 40 samples | -38.0 to +67.8, sigma 27.9 | -8.8 to +8.7, sigma 4.4 | -77.0 to +36.2, sigma 24.4 |
| tt, 40 samples, second pass | -61.9 to +64.2, sigma 30.3 | -9.5 to +9.1, sigma 3.9 | -71.6 to +38.9, sigma 26.2 |
| tt, 40 samples, first cut | -79.1 to +88.4, sigma 38.9 | -9.5 to +9.2, sigma 3.9 | -232.8 to +108.4, sigma 79.2 |

The row asks for 4 mV sigma. The elements took the sigma from 30.3 to 27.9 mV, with the same seeds. The first stage's own offset (4.4 mV sigma at VO1/VO2) stays in the first stage; the output difference is the DC loop's (F9 of the review table, and The DC loop above).

The bench's logic is tested on stand-in OTAs of known offset (`tests/test_benches.py`): output shifts of +2 and -1 mV give +3.000 mV, and the reverse gives -3.000 mV.

## Yield

The bench mc_yield runs `benches/qfg_ota/loop_dm.sp` once per sample and reads its pass figure: 1 when the loop gain at 1 kHz meets gain_dm with the negative-feedback sign, the crossover meets ugf_dm and pm_dm, fs_loop is at most 1, and each output sits at least 0.1 V from each rail (about 2/(gm/ID) of the output devices). A sample whose loop never crosses 0 dB gives pass = 0 and no ugf_mhz or pm_deg, which the bench lists in may_fail (O3).

From `signoff run signoff/qfg_ota_sky130.toml --only spec` (40 samples at each of ss_hot and ss_cold):

| corner | pass, mean | gain_db | ugf (MHz) | pm (deg) | fs_loop | OUTP (V) |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 38.0 to 43.1 | 5.21 to 5.98 | 44.2 to 54.8 | 0.49 to 0.68 | 0.31 to 0.42 |
| ss_cold | 0 | 40.1 to 54.3 | 6.28 to 7.50 | 35.8 to 51.2 | 0.49 to 0.76 | 0.32 to 0.40 |

Every sample at both corners misses gain_dm and pm_dm, and none misses ugf_dm, fs_loop or the swing. At ss_cold every sample now has its operating point (the second pass found none, F8). One sample there first read a margin of -43.2 degrees. Its phase at the crossover lay a turn away from its phase at 1 kHz, and with loop_dm's margin now read on the branch of the phase at 1 kHz it reads 43.2 degrees (the CI run of the last commit); the other samples did not move. In the second pass the samples at ss_hot read 38.8 to 44.1 dB. `tests/test_benches.py` runs the deck on stand-in OTAs: a loop of -6 dB at every frequency gives pass = 0 with no error (O3), and gain, crossover, phase margin, fs_loop and each output's distance from each rail are set just past their limits on either side, with OUTP and OUTN out of range in turn. The stand-in of 80 dB with a pole at 995 Hz reads 76.97 dB at 1 kHz, the hand value, and a crossover within 3 % of 9.95 MHz. The same tests found that loop_dm printed a positive gain for a loop of the positive-feedback sign below 0 dB; it now prints the negative of the magnitude in dB whenever the sign is positive feedback.

## Not built or not run

- The C_F fault as a `[[fault]]` entry. No locked row fails when C_F1/C_F2 are doubled (see The first stage's positive feedback), so the fault stands in `signoff/pending` with its figures.
- The topology of revision R2 in the block (cascodes, their diodes and feeds, C_G5/C_G6 of 900 fF, the tracking load, M9 of 480/1 um on sky130A) and its compensation. C_G9/C_G10 of 1.2 pF are drawn for the servo. The cascode pairs casc_n and casc_p and the diodes diode_vc7 and diode_vc9 are drawn on both kits at the committed sizes, with DRC, LVS, pex and rebuilt passing (`signoff run ... --only drawn,rebuilt` on both configurations) and our centroid, ring and wide-metal checks; the sky130A casc_p first had four rows and broke Magic's LU.3, and has two. The output stage of the committed view is still the first cut's.
- The sizing code's first stage in the bias network's real currents (the tail mirror copies 11.2 uA for 12 at tt in the chosen trial), and below VDS = 0.1 V, where M5 and M3 sit at ff_hot.
- A fast common-mode loop that outweighs the first stage's common-mode path at the -40 C corners, and a first stage whose common-mode path stays under one there (The output's DC control of revision R5).
- Ties for the inner diffusions of the ring's dummy stacks, without which the op finds no DC point at ss_cold and sf_cold with gmin at 1e-18 S (Solver settings).
- The power-on reset and the startup bench on ihp-sg13g2.
- A reset after a dip of VDD or an overload of the outputs while the OTA runs.
- The OTA's layout, extraction and every row after extraction.
- The benches cmrr, psrr, noise, slew and icmr.
- The fast common-mode loop and the differential servo on ihp-sg13g2, and loop_servo, loop_servo_fb and cm_step in its configuration.
