# Notes on the ihp-sg13g2 kit table

The table `baytiler/kits/ihp-sg13g2.toml` gives the same keys as the sky130A one, so the array compiler, netlister and checks serve both kits without asking for the kit's name. These notes hold what the table cannot say. They come from reading the kit's layout rules ("SG13G2 Layout Rules", Rev. 0.4), its KLayout DRC and LVS decks and its Magic technology file. The process specification could not be read here.

## Layers

| our name | kit layer | GDS |
|---|---|---|
| diff, tap | Activ | 1/0 |
| poly | GatPoly | 5/0 |
| cont | Cont | 6/0 |
| met1 | Metal1 (text 8/25, pin 8/2) | 8/0 |
| via1 | Via1 | 19/0 |
| met2 | Metal2 (text 10/25, pin 10/2) | 10/0 |
| psdm | pSD | 14/0 |
| nwell | NWell | 31/0 |
| boundary | prBoundary | 189/0 |

- The kit has one active layer. N+ is Activ without pSD, P+ is Activ with pSD. The nSD mask is generated from pSD and nSD:block, and nSD 7/0 may be drawn only in an Rhigh resistor (Rhi.b), so an nMOS array draws no implant.
- There is no local interconnect. Cont lands on Metal1 directly, so the contact stack has one level.
- Because diffusion and tap are one layer, the tap is left out of the connection list of our extraction. As a layer of its own it would run under every gate and join source to drain. The ring's Activ connects as diffusion.
- We never draw ThickGateOx 44/0, Substrate 40/0, nSD:block 7/21, PWell 46/0, PWell:block 46/21, nBuLay 32/0 or TEXT 63/0. Labels go on 8/25 and 10/25, which the LVS deck and Magic read. The layer property file also lists 8/1, which neither reads.

## Devices

- The KLayout LVS deck finds sg13_lv_nmos where GatPoly crosses N+ Activ outside NWell with no ThickGateOx, and sg13_lv_pmos where GatPoly crosses P+ Activ inside NWell. A gate that touches nSD, nSD:block, Substrate, SalBlock, EXTBlock or the resistor and diode markers is dropped.
- Magic reads nfet as Activ and GatPoly without pSD, nSD:block and ThickGateOx, and pfet as the same with pSD inside NWell. A plain substrate tie is its type psd, and a well tie its type nsd.
- A pMOS is recognised by neither tool without NWell. The array compiler draws no well yet, so no pMOS array is built on either kit.
- The models are PSP subcircuits (d g s b) with w, l, ng and m in SI units and no scale option, so the netlister writes lengths with a `u`. On sky130A the models scale lengths by 1u and the netlister writes bare numbers. The kit table carries this as `spice_length_unit`.
- The least W is 0.15 um and the least L 0.13 um (PyCell table and xschem symbols). The table asks W of at least 0.30 um, because Cont has one size (0.16 um) and needs 0.07 um of Activ on each side.

## Rules that the table does not carry

- Cont and Via1 have one legal size. A Cont on GatPoly over Activ is forbidden (Cnt.j), and every Cont needs Metal1 (Cnt.h).
- Least areas of Activ (0.122 um2), GatPoly (0.09 um2) and pSD (0.25 um2) are checked by the extra rules only.
- NWell wider than about 3 um gets a generated nBuLay, which brings the NBL rules. The two wells of the bulk-driven pair also need NW.b1 (1.8 um between wells of different nets).
- Metal1 and Metal2 density (35 to 60 %) is checked only where density is asked for.

## Our two rules against the kit's deck

- LU.b in the kit's main deck flags an N+ polygon only when all of it lies beyond 20 um of a tie. Our check judges every part, as our architecture asks, so an N+ strip that starts within 20 um and ends 20.005 um away fails ours and passes the deck. An array more than about 40 um across will need ties inside it.
- M1.e, M1.f, Mn.e, Mn.f and TM2.bR are in the kit's deck too. TM2.bR is a recommended rule, which the deck runs by default.
- `tests/cases/compare_with_kit_deck.sh` runs the kit's deck and our checks on the same cases. Its output on this machine (kit deck 0.3.0 under PDK_ROOT):

| case | kit deck | ours |
|---|---|---|
| lu_within (N+ ends 19.995 um from the tie) | nothing | pass |
| lu_beyond (N+ ends 20.005 um from the tie) | nothing | fail |
| lu_all_beyond (all N+ beyond 20 um) | LU.b | fail |
| m1e_space_under_wide_first (0.305 um line, 0.215 um space, 1.005 um run) | M1.e | fail |
| m1e_space_at_wide_first (0.22 um space) | nothing | pass |
| m1e_run_at_wide_last (1.0 um run) | nothing | pass |
| tm2_space_under_wide_first (5.005 um line, 4.995 um space, 50.005 um run) | TM2.bR | fail |
