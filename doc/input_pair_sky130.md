# Input pair on sky130A

The input pair M1/M2 of the OTA is the first cell that baytiler draws. Its description is `cells/sky130A/input_pair.toml`.

## Design

- Two nfet_01v8_lvt devices (A is M1, B is M2) of 24 units each, unit W/L = 2/1 um, so each device is 48/1 um. The sizing code (`sizing/ota.py`) picks this width, gm/ID = 23 at 6 uA a side, tt and 27 C, so that the VB1 replica has room at fs_cold (`doc/sizing.md`). The first cut had four units a device.
- Pattern ABBA repeated six times over BAAB repeated six times (common centroid), one ring of dummy units round it, so the array is 4 rows of 26 units with 56 dummies. Two rows keep every diffusion within 15 um of the ring (LU.2), which a first try in four rows did not. Every dummy has gate, drain and source on VSS.
- Each unit is one finger with its own diffusion. Source and drain contacts run in columns beside the gate, and the gate contact sits above the diffusion.
- Source and drain stubs (Metal1) drop to Metal2 tracks in the channel below their row, and gate stubs rise to the channel above. The track order is mirrored on every other row, so A and B get the same summed stub length (206.04 um each, from the pin view).
- The tracks end on Metal1 straps at the right side, which carry the pins DA, GA, S, DB and GB. VSS tracks end on the ptap guard ring, which carries the VSS pin.

| port | net |
|---|---|
| DA, DB | drains of M1 and M2 |
| GA, GB | gates of M1 and M2 (the floating gates in the OTA) |
| S | common source (the tail) |
| VSS | substrate, guard ring and dummies |

## Sign-off figures

From `signoff run signoff/qfg_ota_sky130.toml` on the resized pair:

| figure | value |
|---|---|
| area (input_pair.area_um2) | 1621.4 um2 (63.61 by 25.49 um) |
| units | 48 active, 56 dummies |
| wiring (input_pair.wiring_fF) | 147.1 fF and 1669 resistors, R and C extraction |
| drc | no violation, KLayout deck and Magic full rules |
| lvs | 104 devices and 6 ports match |
| spacing-cut fault | caught by drc (difftap.3) |

The stub lengths are equal per device, but the Metal2 track lengths are shared by all units of a net and are not balanced. The matching of the wiring is not simulated yet.
