# gm/ID tables of the unit devices

The sizing code picks widths and bias points from current density and gm/ID, so it needs the small-signal figures of every device it may use at every corner. `sky130A.csv` and `ihp-sg13g2.csv` hold DC operating points of one-finger devices of W = 1 um, with source and bulk tied, swept in |VGS| from 0 to 0.8 V in 50 mV steps (17 points) at |VDS| = 0.1, 0.2 and 0.4 V. Every device and length was run at the tt, ss, ff, sf and fs model sections and at -40, 27 and 85 C. `table.py` reads a table back (`read_table(path)`), and `make gmid` rebuilds both.

| kit | device | L (um) | W (um) | deck |
|---|---|---|---|---|
| sky130A | nfet_01v8_lvt | 0.5, 1, 2, 4 | 1 | `sky130/sweep.spice` |
| sky130A | pfet_01v8_lvt | 0.35, 0.5, 1, 2 | 1 | `sky130/sweep.spice` |
| ihp-sg13g2 | sg13_lv_nmos | 0.5, 1, 2, 4 | 1 | `ihp/sweep.spice` |
| ihp-sg13g2 | sg13_lv_pmos | 0.5, 1, 2 | 1 | `ihp/sweep.spice` |

The pMOS sources sit on VDD = 0.8 V, and their gates and drains follow the nMOS bias sources down from VDD, so both types see the same |VGS| and |VDS|. Every voltage and current in the tables is a magnitude. We simulated W = 1 um only, so scaling a row to another width leaves out narrow-width effects.

## Columns

| column | unit | contents |
|---|---|---|
| kit, device, corner | | kit name, device name without the kit prefix, model section as the kit names it (without `mos_` on ihp-sg13g2) |
| l_um, w_um | um | drawn L and W |
| temp | C | simulation temperature |
| vds, vgs | V | \|VDS\| and \|VGS\| |
| id | A | channel current of the model (BSIM4 `id`, PSP `ids`) |
| gm, gds | S | dID/dVGS and dID/dVDS |
| cgg | F | whole gate capacitance, intrinsic and overlap |
| gm_id | 1/V | gm/id |
| id_w | A/um | id/w_um |
| gm_gds | | gm/gds |
| ft | Hz | gm/(2 pi cgg) |

Every number is written to four significant figures. The first line names the generator, and the header follows it.

## How the values are read

Each kit has one deck that holds all of its devices, so one ngspice run covers a corner and temperature and loads the models once. The deck runs three DC sweeps of VGS, one for each VDS, and writes the saved operating-point vectors to an ASCII rawfile.

- On sky130A the BSIM4 values are saved during the sweep, for example `@m.xn100.msky130_fd_pr__nfet_01v8_lvt[gm]`. gm and gds are the model's own.
- On ihp-sg13g2 the PSP values come from the OSDI instance, for example `@n.xn100.nsg13_lv_nmos[ids]`. PSP's `gm` and `gds` are slopes of the whole drain current `ide`, which includes gate-drain tunnelling. At VGS = 0 in the cold corners the tunnelling current (about 19 fA at |VGD| = 0.4 V) is fifteen times the channel current of the long pMOS, and PSP's `gm` turned negative (sg13_lv_pmos, L = 2 um, ss, -40 C, VDS = 0.4 V). The deck therefore gives every device four copies with |VGS| or |VDS| 1 mV up or down, and `run.py` takes gm and gds as central differences of `ids`. Where tunnelling is negligible (sg13_lv_nmos, L = 4 um, tt, 27 C, VDS = 0.4 V) the differences agree with PSP's `gm` within 2.2e-4 and with its `gds` within 2.4e-3 at VGS = 0 and within 4e-4 from 50 mV up.
- Both models give `cgg` without the overlap capacitances. The tables add `cgso`, `cgdo` and `cgbo` on sky130A and `cgsol` and `cgdol` on ihp-sg13g2. We checked the sum against the gate capacitance from a 1 MHz AC drive of the gate at tt, 27 C, |VGS| = 0.5 V and |VDS| = 0.2 V.

| kit | device | L (um) | cgg in the table | from the AC drive |
|---|---|---|---|---|
| sky130A | nfet_01v8_lvt | 1 | 4.923 fF | 4.921 fF |
| sky130A | pfet_01v8_lvt | 0.35 | 1.738 fF | 1.732 fF |
| ihp-sg13g2 | sg13_lv_nmos | 1 | 9.288 fF | 9.288 fF |
| ihp-sg13g2 | sg13_lv_pmos | 0.5 | 4.355 fF | 4.366 fF |

Both models also give cgs and cgd (BSIM4 as signed intrinsic transcapacitances without overlap, PSP as positive values without `cgsol` and `cgdol`). They are not columns of the tables.

## Corners

The skewed sections are named the other way round in the two kits. The figures below are id at |VGS| = 0.8 V, |VDS| = 0.2 V, L = 1 um and 27 C over the value at tt.

| section | sky130A nMOS | sky130A pMOS | ihp-sg13g2 nMOS | ihp-sg13g2 pMOS |
|---|---|---|---|---|
| ss | 0.83 | 0.67 | 0.85 | 0.84 |
| ff | 1.18 | 1.33 | 1.14 | 1.18 |
| sf | 1.18 | 0.52 | 0.93 | 1.09 |
| fs | 0.83 | 1.43 | 1.07 | 0.92 |

On sky130A the sf section makes the nMOS fast and the pMOS slow, and its pMOS is slower than at ss, because `parameters_fet_sf.spice` moves the lvt pMOS threshold by 149 mV against 90 mV in ss. On ihp-sg13g2 `mos_sf` makes the nMOS slow and the pMOS fast. A corner such as sf_cold therefore means a different device skew on each kit.

## Running

`make gmid` runs `run.py`. It copies each deck with its model section and temperature replaced into `/tmp/baytiler-gmid/<kit>_<corner>_<temp>/` (or under `OUT`) beside a copy of the kit's spinit or `.spiceinit`, and runs ngspice there with `PDK=ihp-sg13g2` for the IHP runs. At most four ngspice processes run at once, each with one thread. A run that exits non-zero, prints an error, leaves out a value or gives a value that is NaN or not positive stops the script with a non-zero exit and the run's name, and neither table is touched. Both tables are written to scratch files, read back with `read_table` and only then moved over the committed ones.

| figure | value |
|---|---|
| runs | 30 (15 a kit) |
| wall time | 20 s on 8 cores, 4 runs at once |
| one sky130A run | about 3.5 s alone, mostly model loading |
| one ihp-sg13g2 run | under 1 s |
| sky130A.csv | 6120 rows, 672 kB |
| ihp-sg13g2.csv | 5355 rows, 600 kB |

The output does not change from run to run.

## Hand check

We checked sky130A nfet_01v8_lvt at L = 1 um, tt and 27 C, where UT = 25.87 mV.

- In weak inversion at |VDS| = 0.2 V, id rises from 0.2974 pA at VGS = 0 to 5.724 pA at VGS = 0.1 V. That slope is ln(19.25)/0.1 V = 29.57 /V, so n = 1.31. The table gives gm/ID = 29.58 /V at VGS = 50 mV, against 25.8 to 29.7 /V for n from 1.5 down to 1.3.
- In strong inversion at VGS = 0.8 V the model's threshold is 0.494 V, so VGS - VT = 0.306 V. At |VDS| = 0.4 V the device is saturated (vdsat 0.259 V) and 2/(VGS - VT) = 6.54 /V against 5.99 /V in the table. The square law leaves out mobility degradation and the rest of moderate inversion, so a table value 8 % lower is expected. At |VDS| = 0.2 V the same point is in triode, where gm/ID = 1/(VGS - VT - VDS/2) = 4.85 /V against 4.98 /V in the table.

## Range at the lowest VGS

At 27 C gm/ID at VGS = 0 lies between 17.5 and 31.9 /V on both kits. Two cases leave the band of 15 to 40 /V at the other temperatures.

- At -40 C the long devices reach 41.2 /V, which is 1/(n UT) with UT = 20.1 mV and n near 1.2.
- The sky130A pfet_01v8_lvt at L = 0.35 um is already in moderate inversion at VGS = 0 in the fs section at 85 C (0.17 to 0.32 uA/um, gm/ID from 12.6 to 13.1 /V). In the ff section at 85 C it reaches 14.9 /V at |VDS| = 0.4 V.

`tests/test_gmid_tables.py` therefore holds gm/ID at the lowest VGS between 15 and 40 /V at 27 C, and between 10 /V and 1/UT at every temperature.
