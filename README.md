# baytiler

baytiler draws matched analog structures for sky130A and ihp-sg13g2 from one kind of description. A description names the kit, the device, the unit size, the placement pattern, the dummy ring and the guard ring. The array compiler places the units and routes them, and the netlister writes the intended circuit from the description, never from the drawn shapes. The proving block is a 0.8 V fully differential two-stage OTA with quasi-floating-gate inputs.

The units of a device are in parallel, unless its table in a MOS description carries `series = true`. Its units are then chained drain to source in the order of the pattern as written, row by row from the first and each row left to right, with the first unit's drain on `d`, the last unit's source on `s` and every gate on `g`. The nets between them are named after the device (A_1, A_2 and so on for device A). They are inner nets of the subcircuit and get no pin and no label, so our centroid check counts the units on one gate net that are joined through unlabelled diffusion nets as one device. Units of a series device that stand side by side in a row are drawn as one stack: one diffusion, the gates at the least gate pitch of the kit table (`gate_space`), no contact between two gates and source and drain contacts at the stack's two ends only. The nets inside a stack get no track, stub or strap. The nets between two stacks of one chain (in two rows, or two runs of a row) are routed on tracks with no label. The dummies of the ring above and below a stack are stacked the same way, with their inner diffusions unconnected, and the netlist names those nets D_R<row>C<column>. The netlister still writes every unit as its own instance, with the diffusion between two gates of a stack shared half and half. A pattern whose devices are centred by their sites but not as drawn, because its stacks make rows shorter, is refused.

Today the library draws nMOS and pMOS arrays on both kits, in a shared well or with a well per device, with ratios and diode-connected devices, and MIM capacitor arrays on both kits. The cells so far, each described once per kit under `cells/<kit>/` (the two descriptions of a cell differ in kit, device and, where the sizing code asks, unit size and unit count):

| cell | what it is in the OTA |
|---|---|
| input_pair | M1/M2, nMOS, common centroid in ABBA over BAAB rows |
| cross_pair | M3/M4, the cross-coupled pMOS load, each gate its own pin |
| bulk_pair | a bulk-driven pMOS pair with a well per device; a library primitive, which the OTA does not use (its common-mode loop senses with cm_pair) |
| mirror_n, mirror_p | bias mirrors, a diode and outputs of 1 and 4 units, centred; library primitives, which the OTA does not use |
| load_pair | M5/M6, the diode-connected pMOS loads of the first stage (sizes differ per kit) |
| pseudo_res | the cutoff-pMOS pseudo-resistor pair with its gate on a pin, its well on the bias end; a library primitive, which the OTA no longer uses (its floating gates sit on the QFG bias elements) |
| stack_50 | 50 pMOS units of the bias elements' size in series as one stack, with a replica of two diodes beside it; a library cell that no block uses, kept to show a stack of that length through DRC, LVS and extraction |
| cap_input | C_G and C_F1/C_F2 in one common MIM array |
| cap_output | C_C, C_G5/C_G6, C_F3/C_F4, C_G9/C_G10 and, on sky130A, C_X in a second common MIM array |

The OTA's own cells are drawn on both kits: bias_n and bias_p (every current a copy of IBIAS), rep_m1, tail_res, rep_m3 and diode_n (the replicas that hold the floating gates), out_n and out_p (M7/M8 and M9/M10), and cm_pair, cm_n and rep_m9 (a bulk-driven pair, its mirrors and its load). On ihp-sg13g2 these last three hold the outputs at DC in both modes through FG9/FG10. On sky130A they are the fast common-mode loop of revision R5, which drives FG11, the gate of MC7/MC8 in out_n, through C_X, and the differential servo holds the output difference through FG9/FG10: servo_pair (the sensing pair in weak inversion), servo_p (its loads and their copies), servo_n (the sinks) and servo_dm (the servo's differential load). On sky130A a power-on reset holds the floating gates at their bias ends for a tenth of a second or more after power-up: cap_por (the timing capacitor), por_p and por_n (its inverter, the current that drains the capacitor, and the copies that speed up the elements of FG9/FG10 meanwhile), and the switches rst_p1 (pMOS, one a gate). The cells of revision R2's output stage are drawn on both kits and not yet in the block: casc_n and casc_p (the cascode pairs above M7/M8 and below M9/M10) and diode_vc7 and diode_vc9 (the diodes that set their gates).

The QFG bias elements of revision R1 are drawn on both kits, each a pair of elements (or one, for M9 and M10) of units in series on the gate of a replica: pr_m1, pr_m3, pr_m7 and pr_m9, and on sky130A pr_mc for FG11, with their reference chain pr_ref_n and pr_ref_p. `cells/make_bias_cells.py` types their descriptions out from the sizing code's picks, with the units of each series device in stacks, and the OTA holds every floating gate with them.

The OTA itself is a block, `blocks/qfg_ota/qfg_ota.toml`: instances of these cells and their nets, one description for both kits. An instance may carry `kits = [...]`, and is then built only for those kits, so that the description can wire a cell whose ports differ between the kits (an element of the nMOS kind has a VSS port); its name may then stand once for each kit. `python3 -m baytiler block blocks/qfg_ota/qfg_ota.toml --kit sky130A` writes its subcircuit with those of its cells, and `--kit ihp-sg13g2` the same on the other kit. Its pins are INP, INN, OUTP, OUTN, SNP and SNN (the inputs of the loops that hold the outputs at DC, which the user joins to OUTP and OUTN outside the block), VCM, IBIAS, VDD and VSS. It has a schematic view on each kit and benches under `benches/qfg_ota/`, and no layout yet ("The QFG OTA at transistor level", one report a kit).

The sizing code (`python3 sizing/ota.py`, "Sizing of the QFG OTA") sizes the gain topology of revision R2, chosen on trial schematics: a cascode on each side of the output stage, larger coupling capacitors onto the output gates and a first-stage load that tracks the cross-coupled pair. The drawn output stage is still the first cut's, with R2's C_G9/C_G10 on sky130A; the sizes that it does not follow yet stand as listed misses in `tests/test_sizes_drawn.py`. On sky130A the code also sizes the servo's gain and crossover through the element of FG9, for today's output stage and for the cascoded one.

Everything of the specification that is not built yet stands in `signoff/pending`, each with its reason.

## Commands

| command | what it does |
|---|---|
| `make` | builds every cell under `cells/` into `build/<kit>/` (GDS, SPICE subcircuit, pin data in JSON), and the OTA's netlist on the kits where its cells are drawn |
| `make test` | builds, runs pytest, runs our layout checks on every drawn array, prints `signoff/pending` and runs `signoff run` on every configuration under `signoff/` |

`make check-layout` runs our own checks on every built GDS: centroid, edge dummies and guard ring on both kits, and on ihp-sg13g2 also the latch-up tie distance (LU.b) and the wide-metal spacing rules. They read the layout only, never the description. The kit table lists which checks apply to its cells.

`make views` copies the rebuilt SPICE and JSON views over the committed ones under `views/<kit>/`. The sign-off compares the two, so a change that moves a view must commit it.

One cell can be built alone with `python3 -m baytiler build cells/sky130A/input_pair.toml --out build`.

## Sign-off

`signoff` is the project's sign-off. It judges DRC (the kit's KLayout deck and Magic's full rules), LVS against our netlister's SPICE, extraction, the committed views, the planted faults and the rows of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is the state of the project until every row is met.

There is one configuration per kit, `signoff/qfg_ota_sky130.toml` and `signoff/qfg_ota_ihp.toml`, each including the locked limits file of its own name. The limits files are copies of the shared lock, made with the rsync line that `signoff help project` gives, and never edited. `signoff lock` compares them.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with `klayout` and `pytest` from PyPI (`requirements.txt`) | the package, GDS writing and the tests |
| GNU make | the two commands |
| `signoff`, with the KLayout, Magic, Netgen and ngspice that it calls | sign-off |
| the process kits under `PDK_ROOT` | rules and models, read in place |

`.ci/run` installs the Python packages and the Debian packages it needs, then calls `make test`.

## Folders

| folder | contents |
|---|---|
| `baytiler/` | the package: kit tables under `kits/`, description reader, array compiler, netlister, layout checks, command line |
| `cells/<kit>/` | one description per cell |
| `views/<kit>/` | committed SPICE and pin views |
| `signoff/` | configuration, locked limits copies, pending list |
| `sizing/` | simulation studies for the sizing |
| `tests/` | pytest, `cases/` for inputs we write, `faults/` for planted faults |
| `doc/` | design review table and short reports |
