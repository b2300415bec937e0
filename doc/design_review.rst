Design review table
===================

This table follows every finding on the architecture to its fix and to the test or run that covers it. The first three groups come from the review held before any cell was drawn ("Design review of the architecture", sections Budgets, Ordinary operation and Limits, errors and mode changes). The last group holds the cases of a second reading of the plan, which we checked with the unit-device runs of ``sizing/review/run.sh`` (figures in ``sizing/review/results.md``).

A finding whose part is not built yet says "not yet" and names the step that will cover it. Each such finding also stands in ``signoff/pending``.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Input floating gates at VDD put M1 in triode (VDS of VGS1 - VSG5, negative at most corners).
     - high
     - Floating gates on VB1 from a replica, M1 keeps 0.12 V and the tail 0.1 V at every corner. See S4 for the replica itself. The M5/M6 load pair is drawn at 64/0.35 um a device on sky130A and 20/0.5 um on ihp-sg13g2, which keeps VSG5 at 537 and 468 mV at 6 uA at the worse cold corner (``sizing/load``). See F1 for what L = 0.35 um costs.
     - the load_pair cells, ``sizing/load/run.py`` (diode alone) and the headroom budgets of ``sizing/ota.py`` at ss_cold, sf_cold and fs_cold (``doc/sizing.md``); the op bench is not yet
   * - B2
     - 55 dB is not reached within the positive-feedback bound at L = 1 um.
     - high
     - Stage-by-stage gain budget at ff_hot, long output devices.
     - revision R2 below: the gain budget of ``sizing/ota.py`` at every corner and at 1 kHz with the elements' corners, and loop_dm on trial schematics at five corners (``doc/ota_schematic.md``, The gain topology of revision R2); not met on either kit
   * - B3
     - A gate-driven CMFB error pair has no bias point at VDD/2.
     - high
     - Bulk-driven pMOS error pair with wells of their own. See S2 for the sensing of its well.
     - the bulk_pair cells (drawn, DRC and LVS clean) and ``benches/primitives/bulk_pair.sp`` (drain current against well voltage at -40 and 85 C); the op bench and loop_cm are not yet
   * - B4
     - The offset bench reads the floating gates, 12% low.
     - medium
     - offset_mv referred to the input by C_T/C_G from the same deck, sizing aims under 3 mV.
     - the offset estimate of ``sizing/ota.py`` (1.78 mV on sky130A, 1.41 mV on ihp-sg13g2); the offset bench is not yet
   * - B5
     - MIM area ignores pitch and dummy rings.
     - medium
     - Area as sites times pitch, capacitors in two common arrays. Together they take 20,459 um2 on sky130A and 28,219 um2 on ihp-sg13g2 against the budgeted 7,600, because every routing channel keeps its clearance from the dielectric on both sides (``doc/capacitors.md``).
     - cap_input and cap_output on both kits; the budget is not met and stands in ``signoff/pending``

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - The differential output has no DC feedback, so mismatch times the DC gain leaves the swing.
     - high
     - A DC path for the output stage, or a slow differential servo. S1 shows that the diode return cannot share the output common mode with the CMFB on sky130A.
     - the DC output offset budget of ``sizing/ota.py`` (6.2 mV on sky130A, 4.7 mV on ihp-sg13g2 at 3 sigma, with the diode return); the output operating point per Monte Carlo sample is not yet
   * - O2
     - The loop benches break the wrong loops.
     - high
     - Balanced two-wire probe in loop_dm, loop_cm probed between the sense node and the error pair.
     - loop_dm against the open-loop bench at tt, ss_hot and ff_hot on the sky130A schematic (gain within 0.01 dB, crossover within 3 %, ``doc/ota_schematic.md``); loop_cm probes between the outputs and the wells of the error pair, which are pins of their own (SNP, SNN) joined to the outputs outside the block; its crossover at tt against a hand estimate from the devices' gm (3.68 against 2.36 mHz, ``doc/ota_schematic.md``); its logic tested on stand-ins (``tests/test_benches.py``)
   * - O3
     - One sample without a crossing voids the yield row.
     - medium
     - Crossing measures in may_fail, pass = 0 for such a sample.
     - ``tests/test_benches.py``: mc_yield on a stand-in OTA whose loop is -6 dB at every frequency gives pass = 0, no ugf_mhz or pm_deg, and no ngspice error
   * - O4
     - The input common-mode bench cannot sweep the input.
     - medium
     - Settled DC levels in a capacitive inverting configuration, step response apart.
     - not yet, the icmr bench
   * - O5
     - The latch bound is set on I3, but M5 also carries the CMFB current.
     - medium
     - Bound on the ratio at the smallest I11, floor current in M11/M12.
     - the ratio budget of ``sizing/ota.py`` at every corner and its tests just past 0.7 (``tests/test_sizing.py``); fs_loop in loop_dm and mc_yield, its algebra tested on stand-ins at 0.99 and 1.01 (``tests/test_benches.py``). The OTA schematic has no M11/M12: the first stage carries no common-mode current, so the sizing code now takes I5 = I1 - I3 with no floor, and reads every device at its own drain-source (0.591 at tt against 0.589 from loop_dm on the held first-cut schematic, ``doc/ota_schematic.md``, The sizing code against the trials)

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Doubling C_F1/C_F2 raises the gain, and the gain figure hides a latch.
     - high
     - gain_db at one fixed frequency, failed on the positive-feedback sign, fault computed first.
     - not yet, the C_F fault of the OTA step
   * - L2
     - Mirror mismatch latches Monte Carlo tails at -40 C.
     - high
     - Mirrors sized from the -40 C tables, pass requires fs_loop below 1.
     - the 3 sigma ratio of ``sizing/ota.py`` at -40 C (0.751 on sky130A, 0.652 on ihp-sg13g2); mc_yield at ss_cold and ss_hot is not yet
   * - L3
     - Later blocks in the pending list block a release.
     - medium
     - None. The pending list keeps every unbuilt part so that nothing is skipped.
     - ``signoff/pending`` rows under ``baytiler:later``
   * - L4
     - Resistance extraction can fail on cells with no MOS.
     - medium
     - R and C on the OTA and MOS primitives, C only on the others.
     - the sign-off configurations: the MOS primitives on both kits extract R and C, cap_input C only (``signoff run``, pex item of each cell); the OTA is not yet
   * - L5
     - A fast common-mode ramp tests the floating gates, not the input range.
     - medium
     - As O4, recovery time in the datasheet.
     - not yet, the icmr bench and the datasheet

Second reading of the plan
--------------------------

These cases were found by reading the plan. We ran the shortest unit-device simulation for each (one device or one branch, at the corners named). Every one of them concerns a part of the OTA that is not built yet, so the fix below is the rule that the OTA's block description and sizing code must follow, and the case stands in ``signoff/pending`` until the OTA step covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The M7/M8 diode return and the CMFB both set the output common mode. A diode M7 that carries 12 uA at 0.40 V at tt carries 0.60 uA at 0.38 V at ss_cold and 64.7 uA at 0.42 V at ff_hot on sky130A (deck ``case1_output_diode``), so the output stage spans 1.2 to 129 uA. On ihp-sg13g2 the span is 10.5 to 37 uA. The case holds on sky130A and in part on ihp-sg13g2.
     - high
     - No diode return. M7/M8 hold their gates on the VB7 replica, and one bulk-driven pair with halves on OUTP, OUTN and VCM sets M9/M10 through the DC loop's nodes VB9P/VB9N, together for the common mode and apart for the differential DC. The nodes have an active load (rep_m9 sources a copy of the pair's reference half), so each balances where its half carries half the reference half's current (``doc/ota_schematic.md``, The DC loop). The op bench prints the output common mode against VCM (ocm_mv); no row judges it yet.
     - the op bench on the sky130A schematic: -14.0 mV at tt, -13.6 mV at ss_hot, -24.4 mV at ff_hot (the first cut, without the active load: -28, -9 and +102 mV); loop_cm: 40.8 dB of loop gain at tt, 34.5 at ff_hot; the -40 C corners have no operating point yet (``signoff/pending``)
   * - S2
     - The forward-biased source-well junction of the bulk-driven error pair feeds the pseudo-resistors that sense the common mode. At 0.25 V forward bias a 4 um by 1 um pMOS gives 0.57 pA at 27 C and 87 pA at 85 C on sky130A (deck ``case2_bulk_pair_well``), which drops 0.28 V and 43 V on 5e11 ohm. ihp-sg13g2 gives 0.66 pA and 95 pA. The case holds on both kits.
     - high
     - The wells of the sensing pair hang on the outputs and on VCM themselves, so no sense network carries their junction current. This replaces the drawn resistors that the case suggests; the sense capacitors are left out.
     - the sky130A schematic (cm_pair in ``blocks/qfg_ota/qfg_ota.toml``) and the op bench as above
   * - S3
     - A diode-returned output stage has a low-frequency corner of (1 + gm7/gds)/(2 pi R C_T), not 1/(2 pi R C_T). With the S1 device at tt on sky130A the factor is 52.8, and the corner is 7.4 Hz at 27 C for R = 1e12 ohm and C_T = 1.13 pF (deck ``case3_output_corner``). Scaled tenfold every 30 C it is near 640 Hz at 85 C (scaled, not simulated). The arithmetic of the case holds.
     - medium
     - The sizing code budgets and reports the corner of the whole amplifier at 85 C with the factor included, and loop_dm reads gain_db above it. Note that the S1 fix (servo, gate on a replica bias) removes the diode return and with it this factor, so the corner is then set by the servo.
     - the output-stage corner at 85 C in ``sizing/sizes/budgets.md`` (2,021 Hz on sky130A, 70 Hz on ihp-sg13g2); the budget against the datasheet's lowest frequency and loop_dm are not yet
   * - S4
     - The VB1 replica stacks a tail copy, an M1 diode copy and an M5 diode copy. On sky130A it needs 1.32 V at ss_cold and sf_cold (VGS1 604 mV and VSG5 618 mV at 6 uA), so the branch carries about 10 nA with the tail in triode (deck ``case4_vb1_replica``). On ihp-sg13g2 it needs 0.79 to 0.94 V at the cold corners. The case holds on sky130A and in part on ihp-sg13g2.
     - high
     - The M5 copy leaves the stack, and the M1 diode copy and tail copy are fed from a pMOS mirror of IBIAS. On sky130A at ss_cold VGS1 + 0.1 V is already 0.70 V at 6 uA on 8 um by 1 um, so the input pair must also run at a lower current density (wider) before that mirror has room. The same run shows VSG5 of 618 mV at ss_cold, so the rule VSG5 + 0.2 V at or below 0.76 V fails for a 1 um lvt pMOS on its own.
     - the replica-feed budget of ``sizing/ota.py`` (0.110 V at fs_cold on sky130A with M1 at 48/1 um); the replica drawn on both kits (rep_m1 on tail_res) and run alone by ``sizing/replica/run.sh`` with an ideal 1.5 uA feed: on sky130A VB1 reaches 0.726 V at ss_cold, which leaves the pMOS feed 0.034 V, so the case is still open there; the op bench at -40 C has no operating point yet (F8)

Found while building the primitives
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - On sky130A only L = 0.35 um lets M5 meet B1 at 6 uA, but M9/M10 take their gates from VO1/VO2 and B2 asks L of at least 2 um for them. A 1 um finger carries 1/46 to 1/67 of a 0.35 um finger at the same VSG, and the ratio moves 45 % across corners (``sizing/load``), so M9 cannot be biased from M5 at unequal length. On ihp-sg13g2 the ratio stays at 0.64 to 0.69.
     - high
     - Not chosen yet. One way is to bias M9/M10 through their own pseudo-resistors, as M7/M8 are.
     - not yet, the OTA step
   * - F2
     - The sg13_lv_nmos mirror at L = 2 um copies 11 % high when its outputs sit 0.15 V above the diode (``benches/primitives/mirror_n.sp``, tt). Matched drain voltages give the drawn ratio within 0.003 %.
     - medium
     - IHP nMOS mirrors whose ratio matters need their drain voltages matched or a cascode.
     - not yet, the OTA step (its bias network)
   * - F3
     - The first bulk_pair drawing coupled DB to both wells and DA to neither (4.13 against 0.35 fF on sky130A).
     - medium
     - Tracks and straps of a pair in balanced order. The own-drain coupling is now 3.92 against 4.65 fF, and the rest comes from the straps on one side.
     - ``benches/primitives/run.sh`` (coupling table in ``doc/primitives.md``); balancing the straps is not yet
   * - F4
     - The first pseudo-resistor, a 0.5/1 um lvt pMOS pair with its gate on the bias end, gave r = 2.2e8 ohm at 0 V at ff and 27 C on sky130A (1.77e9 on ihp-sg13g2), a QFG corner of 639 Hz (80 Hz) against the 1 Hz bound (``sizing/pseudo_res``, first cut). Its leakage also rose about 6 times every 30 C on sky130A, not tenfold.
     - high
     - The gate goes to its own pin, which the OTA ties to VDD, so the device sits 0.2 to 0.3 V below threshold, and the units are 4 um long. The redrawn cell gives r = 5.36e11 ohm at ff and 27 C on sky130A and 1.85e12 ohm on ihp-sg13g2, corners of 0.263 and 0.076 Hz. At 85 C the corner is 18.1 Hz at ff on sky130A and 1.67 Hz on ihp-sg13g2.
     - ``sizing/pseudo_res/run.py`` on the redrawn cell, and the QFG bench against the hand figure (``doc/sizing.md``)
   * - F5
     - On ihp-sg13g2 the gates leak into the floating gate through their 2 nm oxide. The pseudo-resistor's own gate on VDD lifts the floating gate 75 to 85 mV above VB1 at 27 C (``sizing/pseudo_res``). The input pair's gate current is larger still, 0.88 pA a 2/1 um unit at tt and 27 C, 50 times what the pseudo-resistor carries 0.1 V off its rest point, and pulls the floating gate of the QFG bench to -42 mV at 27 C (``benches/qfg/run.sh``).
     - high
     - Not chosen yet. The pseudo-resistor must carry the input pair's gate current with a few mV across it, which a 1 Hz corner forbids at C_T near 1.2 pF, so C_T, the input device or the bias path must change.
     - the OTA schematic on ihp-sg13g2 (``doc/ota_schematic_ihp.md``, The floating gates): every floating-gate pair sits 60 to 550 mV off its bias end, and at tt and the -40 C corners the operating point is found only by the transient fallback; failing
   * - F6
     - The netlister wrote no drain and source diffusions, so BSIM4 took a fixed junction of 1e-14 A, and the sky130A schematic view of the pseudo-resistor read r 6.8 times too low at tt and 27 C (``sizing/pseudo_res``, first run on the redrawn cell).
     - medium
     - Every MOS unit carries ``ad``, ``as``, ``pd`` and ``ps`` from its drawn diffusions. The schematic view now gives the extracted r on sky130A. On ihp-sg13g2 it still reads 1.3 to 1.5 times low at 27 C and below.
     - ``sizing/pseudo_res/run.py`` (extracted against schematic); the ihp-sg13g2 gap stands in ``signoff/pending``
   * - F7
     - On the OTA schematic at ss_cold the pMOS bias diodes of sky130A need 0.65 to 0.7 V (VBP 0.07 V, VB3 0.10 V, VB9P 0.07 V at 0.76 V), so the nMOS copies that feed them stand below 0.1 V and starve (``signoff run`` on the schematic, op bench).
     - high
     - Not chosen yet. The pMOS replicas and bias need lower current densities or shorter units than the output devices they copy.
     - not yet, the next pass of the OTA
   * - F8
     - At -40 C ngspice finds no operating point of the OTA on sky130A. The pseudo-resistors are near 1e16 to 1e18 ohm (6e-19 S at ss, -40 C), gmin and source stepping fail, and the transient fallback leaves the floating gates off their replicas (FG1 near 0.5 V against VB1 at 0.67 V at ss_cold). At ss_cold the operating point converges with gmin of 1e-16 S and above and not with 3e-17 S and below, nor from a start on the solution of the same circuit with 1e16 ohm resistors in place of the pseudo-resistors, with gmin at 1e-18 S. The node is not only hard to solve: r C_T near 1.8e6 s means the floating gates of the drawn circuit would take weeks to reach their replicas after power-up at ss_cold.
     - high
     - Revision R1 (below) holds every floating gate with an element on a replica, and R5 gives FG3/FG4 and FG9/FG10 on sky130A elements of the nMOS kind, whose replicas have room at ss_cold and sf_cold. A gmin above an element's conductance is not used, because the benches keep gmin a hundred times below the least of them.
     - the op bench at every corner on both kits (``signoff run``); on sky130A every floating gate within 0.1 mV of its bias end at the -40 C corners (``sizing/floating_gates/results.md``). Not met: with gmin at 1e-18 S the op at ss_cold and sf_cold needs the transient fallback, which the floating inner diffusions of the ring's dummy stacks cause (``signoff/pending``, sky130A:review:F8)
   * - F9
     - The output difference at DC is set by the block's own DC loop, not by the input pair: every gate of the OTA is quasi-floating, so at DC no path runs from the floating gates to the outputs. The loop senses the outputs on the wells of the bulk-driven cm_pair, whose gate-referred mismatch is divided by the body factor, and its mirrors (cm_n, the VB9 replicas, M9/M10) add theirs. On the sky130A schematic at tt, 40 samples give an output difference of 38.9 mV sigma (offset bench) and an output common mode from -233 to +108 mV about VCM.
     - high
     - On sky130A by revision R5 (below): the output difference is held by a servo that senses with a gate-driven pair in weak inversion, whose mismatch enters one to one. The active load of the second pass took 38.9 mV to 30.3 mV, and the third pass's elements to 27.9 mV. On ihp-sg13g2 the DC loop of the third pass stays, with its offset.
     - the offset bench (``signoff run``, row offset_sigma): 2.91 mV sigma over 40 samples at tt on sky130A (R5); 11.8 mV on ihp-sg13g2, in ``signoff/pending``

Revisions after the first schematic
-----------------------------------

The revisions of the architecture that the first schematic forced ("Revisions after the first schematic" there), as each is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A pseudo-resistor with its gate on VDD conducts 6e-19 S at ss and -40 C on sky130A, so the floating gates have no solvable DC path (F8), and on ihp-sg13g2 it cannot carry the gate current of the QFG devices (F5).
     - high
     - Every floating gate is held by an element of N units in series on the gate of a replica of k diode units that carries I_PR from a chain of mirrors of IBIAS: the cutoff-pMOS kind (source and well on the bias end, a sink on the replica) or the same in nMOS (body on VSS, a source on the replica). The sizing code picks kind, length, N, k and the chain output of each gate from unit-device tables against five budgets at every corner (``doc/sizing.md``, QFG bias elements). Drawn on both kits as pr_m1, pr_m3, pr_m7, pr_m9, pr_ref_n and pr_ref_p, with devices in series added to the library. Three design changes came from the runs: the chain's last stage takes a wide diode and short outputs (fewer units for the same current); a fourth, pMOS, stage feeds the nMOS replicas at picoamperes (from the pMOS stage at 91 pA the corner of FG3 at tt was 118 Hz); and outputs stop at 4 units in series, because 16 gave sky130A arrays whose channels broke Magic's LU.2 and LU.3.
     - ``sizing/sizes/budgets.md`` from ``python3 sizing/ota.py``: on sky130A FG1 and FG7 meet every budget (corners at tt of 0.65 and 0.92 Hz, C_T/G at most 0.34 s at -40 C, ff_hot corners 67 and 98 Hz); FG3 and FG9 miss headroom, since their bias ends span 0.03 to 0.64 V (F7), and FG9 the DC loop's 30 Hz; on ihp-sg13g2 every gate misses shift and ff_hot corner at today's C_T (F5). DRC, LVS, pex and rebuilt pass on all twelve cells (``signoff run ... --only drawn,rebuilt`` on both configurations), and our centroid, edge-dummy, ring and IHP rule checks pass; the sizing code's tests are in ``tests/test_elements.py``. On the extracted cells (``sizing/bias_element/characterisation.md``) r at 0 V at tt, 27 C reads 0.84 (sky130A pMOS kind), 0.99 (sky130A nMOS kind) and 1.00 (ihp-sg13g2 pMOS kind) of the hand figure N k UT/I_PR, 1/r reads 0.95 to 1.03 of the sizing code's G at tt on every cell, and the chain's outputs 0.98 to 1.10 of its I_PR at every corner; on ihp-sg13g2 a floating gate loaded by its element alone, without the QFG device's gate current, rests 0 to 6.3 mV below VB against 75 to 175 mV above it with the old pseudo-resistor. Not yet in the OTA; every miss stands in ``signoff/pending``
   * - R1b
     - With the QFG bias elements of R1 in the OTA as first picked, the nMOS element of FG3/FG4 held its gate 20 mV below VB3 at ss_hot on sky130A (its drain junction leaks into the substrate at 85 C), and fs_loop rose from 0.59 to 0.90 there. On ihp-sg13g2 the elements, fed at 9 to 19 pA, left the gates 35 to 510 mV off their bias ends against the gate current of the QFG devices (F5), and at five corners ngspice reached the operating point only by its transient fallback, with the outputs near ground. The sizing code's least miss also followed differences of a few mV in the replica's room at sf_cold, which every pMOS candidate lacks alike.
     - high
     - The elements are in the OTA on both kits, with the chain fed by one unit of bias_p (0.75 uA). On sky130A the plan allows FG3 and FG9 the pMOS kind alone, whose junctions leak into its own well: this kit's gates draw no current at -40 C, so a pMOS element whose sink has no room there (VB3 and VB9 near 0.05 V, F7) still holds its gate, at a lower conductance. On ihp-sg13g2 the chain ends at nanoamperes (stage B 5.8 nA, stage C 1.45 nA a unit), M3, M7 and M9 take the nMOS kind fed from stage B, and diode_n went from 3/4 to 4/4 um, because with the gates held M7/M8 carried 14.2 uA a side and idd reached 65.4 uA at ff_hot. The sizing code ranks candidates that miss by holding the gate first (shift and the replica's room), counts shortfalls within 10 % as alike, breaks ties on the corner at tt, and bounds the shift at 7 mV so that the OTA keeps 10 mV. The block description may give an instance for one kit (``kits``), because an nMOS element has a VSS port. gmin is stated once for each kit in its configuration (1e-16 S on sky130A, 1e-13 S on ihp-sg13g2).
     - ``signoff run ... --only spec`` on both configurations: every bench reaches its operating point at all seven corners without the transient fallback, and every row is measured there. ``sizing/floating_gates/results.md``: every gate within 0.1 mV of its bias end on sky130A and 6.5 mV on ihp-sg13g2. On sky130A the gain at 1 kHz is 40.7, 40.5 and 23.6 dB at tt, ss_hot and ff_hot against 40.8, 40.6 and 28.3 before, because the DC loop now crosses at 109 Hz, 257 Hz and 2.45 kHz through the element of FG9, whose units leak at zero VSG at ff and 85 C; no candidate of the sizing code crosses below 30 Hz there (V1, the DC loop's next step). At ss_cold and sf_cold the elements of FG3 and FG9 conduct near 1.4e-16 S, so gmin is 1e-16 S there, and their settling after power-up is left to the startup bench. On ihp-sg13g2 the elements' corners run to 2.9 kHz at ff_hot and the DC loop crosses at 141 to 254 kHz, so loop_dm reads -8 to -16 dB at 1 kHz and pm_cm holds at ff_hot only; the topology must give these gates more C_T or less gate area (F5). Tests: ``tests/test_elements.py`` (ranking, least conductance), ``tests/test_block.py`` (``kits``), ``tests/test_benches.py`` (gmin against the sizes), ``tests/test_floating_gates.py``.
   * - R2
     - The first cut's gain budget tops at 45.1 dB on sky130A and 41.5 dB on ihp-sg13g2 at ff_hot, and the sky130A schematic reads 40.7 dB at tt and 23.6 dB at ff_hot against 55 dB. Resizing reaches 48.9 dB at tt at best. The output stage loses its drive in the gate coupling and its resistance in the short lengths that headroom forces, and the first-stage load M5 (64/0.35 um) leaks at ff and 85 C until it carries its current at a VSG of 65 mV and the first stage has no gain.
     - high
     - Chosen by runs on trial schematics, each sized by the sizing code: a cascode on each side of the output stage, whose gate sits on a diode of the cascode's kind fed by one unit of bias_p (nMOS side) or bias_n (pMOS side) at k times the cascode's current over W/L, so that the device under it keeps the difference of two gate-source voltages, which follows the corner; C_G5/C_G6 of 900 fF and C_G9/C_G10 of 1200 fF; a first-stage load that tracks M3 (M5 of M3's unit, length and current density, 0.5 um and gm/ID 18 on sky130A, 1 um on ihp-sg13g2); and on sky130A M9 of 480/1 um, the first gm/ID step whose gate node keeps the DC loop's sink 0.1 V at sf_cold. The sizing code now models the cascodes (output conductance, headroom of every device under a cascode, the diodes' feeds and sinks, the output's range about VCM), the tracking load, the first stage with each device at its own drain-source and no floor current under M5, M5's saturation, the gain at 1 kHz with each gate's element corner, a unity-gain frequency, and the DC loop's gain raised by the cascodes (V2).
     - Trials through temporary configurations (``doc/ota_schematic.md``, The gain topology of revision R2), loop_dm with FG9/FG10 held to take the DC loop out: at the committed sizes sky130A 59.3, 58.1, 48.8, 59.2 and 55.2 dB at tt, ss_hot, ff_hot, ss_cold and sf_cold; ihp-sg13g2 61.4, 59.9, 56.0, 64.6 and 63.1 dB. Not met: 55 dB at ff_hot on sky130A after four attempts (41.0, 21.6, 42.8 and 48.7 dB at the least corner, 48.8 dB at the committed sizes), because a diode of this kit's pMOS keeps either B1 at sf_cold or saturation at ff_hot and not both; 58 dB at ff_hot on ihp-sg13g2 (56.0 dB, FG3's element corner near 1.4 kHz there, F5); the phase margin (14 to 37 degrees on sky130A and 16 to 24 on ihp-sg13g2 over the corners of the trials at the committed sizes; a 14 kohm resistor in series with C_C gives 52.6 degrees at tt in a trial); and the DC loop, whose gain rose from 40.8 to 55.8 dB on sky130A and to 64.4 dB on ihp-sg13g2, so that with its elements in place it crosses at 10.5 kHz at ff_hot on sky130A with pm_cm of -9.8 degrees, and takes the ihp-sg13g2 gain at 1 kHz to -3.7 dB (V2, the DC loop's step). The sizing code against loop_dm at tt and ff_hot on the chosen sky130A trial: 57.5 and 52.1 dB against 59.3 and 48.8 dB, fs_loop 0.641 and 0.469 against 0.692 and 0.481. Tests in ``tests/test_sizing.py``; the drawn block is the next step, so four capacitor cases, three first-stage cell cases and the ihp-sg13g2 element of FG3 in ``tests/test_sizes_drawn.py`` stand as listed misses.
   * - R5
     - The DC loop of the third pass acts on the outputs through the elements of FG9/FG10 in both modes. It crosses near its gain times its slowest pole, 109 Hz at tt and 2.45 kHz at ff_hot on sky130A, where it takes the gain at 1 kHz from 28.3 to 23.6 dB; its bulk-driven pair leaves 27.9 mV of offset sigma; at ss_cold and sf_cold the elements of FG3/FG4 and FG9/FG10 have no replica room and gmin holds their gates (F8); and a slow loop cannot outweigh the first stage's positive common-mode path (W2).
     - high
     - Built on sky130A on the first cut's output stage. A fast common-mode loop: cm_pair, cm_n and rep_m9 onto the diode node VCMC, and C_X (500 fF) onto FG11, the gate of MC7/MC8 beside M7/M8, whose element pr_mc holds FG11 on VB7 so that the loop has no DC gain and no element in its path (W2). A slow differential servo: a gate-driven nMOS pair in weak inversion with a reference half on VCM (R3), its loads copied twice into the active-load nodes VB9P/VB9N, and two pMOS diodes from those nodes to a floating middle node (servo_dm), which set its gain near 30 dB in difference over the corners and leave its common-mode gain near 47 dB, so that it also holds the common mode at DC (W3). FG9/FG10 and FG3/FG4 take elements of the nMOS kind with replica room at every corner (V4, W4), and FG9's junction leakage at 85 C is taken up by the servo. C_G9/C_G10 take R2's 1.2 pF. A fast loop coupled at DC was tried and dropped: it fought the servo's reference and cut MC7/MC8 off at ss_cold. Units in series are drawn as stacks (the element cells from 40,077 to 29,641 um2). The sizing code's ranking of candidates now takes a gate's shift before its replica's room: the pick with the lesser worst miss held FG3 12.9 mV off at ss_hot and took fs_loop to 0.74 there. W1 and W5 concern ihp-sg13g2 and are not built here.
     - ``signoff run signoff/qfg_ota_sky130.toml`` on commit 8ca4995 (``doc/ota_schematic.md``, The output's DC control of revision R5): loop_servo crosses at 21.5 to 145 Hz with 86 degrees or more at every corner; loop_dm within 0.2 dB of the same view with FG9/FG10 held; offset 2.91 mV sigma at tt over 40 samples (27.9 before); every floating gate on its bias end within 0.1 mV but FG3 (6.2 mV) and FG9 (27 mV) at ss_hot; no transient fallback. Not met: cm_error at ss_cold and sf_cold (-14.2 and -18.8 mV; the servo's sinks at VB9P without room, F7); pm_cm as loop_cm reads it at the four -40 C corners, where the first stage's common-mode path is a positive-feedback loop of -0.74 to -1.57 at 1 kHz and turns the sign of the return ratio (88.9 degrees or more with the inputs on VCM); servo_fb_pm at ff_hot (17.1 degrees), where FG1's corner of 67 Hz sits near the servo's crossover in the unity-gain OTA; the op at gmin 1e-18 S at ss_cold and sf_cold, which the floating diffusions of the dummy stacks hold up (F8 in ``signoff/pending``). The sizing code's servo figures, fast loop, first-stage path, headroom and offset estimate are in ``doc/sizing.md``; tests in ``tests/test_elements.py``, ``tests/test_loops.py``, ``tests/test_benches.py`` and ``tests/test_stack.py``. CI (``.ci/run`` on a clean clone of commit 8edb81c, HOME empty): exit 0 in 2,021 s, both configurations SIGNOFF OPEN with every open item in ``signoff/pending``
   * - P1
     - After power-up from 0 V the floating gates sit far from their bias ends, and the OTA stays at VSS or cycles for seconds.
     - high
     - A power-on reset ties them, and speeds up FG9/FG10, for a fraction of a second.
     - the startup row (``doc/ota_schematic.md``, Power-up)
