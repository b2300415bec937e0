# The floating gates against their bias ends

Each floating gate of the OTA is held by a QFG bias element, so at DC it should sit on the bias end of its element. `run.py` checks this at every corner of the kit's locked limits. It runs the circuit of the op bench (its sources and loads, with SNP and SNN joined to OUTP and OUTN) on the schematic view under `views/<kit>/`, with no `.nodeset`. gmin and abstol are the `[spice]` options of the kit's signoff configuration, and each corner takes the same model sections as the op deck that `signoff sim` writes for it. Each run is one ngspice `op` with one thread, and at most four run at once.

- The kind of each element is read from its cell view. Room is VG - VSS for the pMOS kind and VDD - VG for the nMOS kind.
- Every run has 0 V sources in the VDD pin of out_p (M9 and M10) and in the VSS pin of out_n (M7 and M8, and on sky130A MC7 and MC8 beside them).
- A second run per corner splits FG1 and FG9 into their gate, capacitor and element sides with 0 V sources. Only its gate currents are used, and only where it needs no transient fallback.
- "transient fallback" marks a corner where ngspice reached the operating point only through its transient op. That point is not a DC solution.
- A gate is within the limit when it is no more than 10 mV from its bias end.
- The sky130A MOS models carry no gate current (`igcmod` and `igbmod` are 0), so the gate currents read 0 on that kit.

Each section below is written by `run.py` for its kit and replaced when it runs again.

## sky130A

Made by `python3 sizing/floating_gates/run.py sky130A` in the repository root, with `gmin=1e-16 abstol=1e-15` from signoff/qfg_ota_sky130.toml.

Each floating gate against the bias end of its element (mV):

| corner | operating point | FG1 - VB1 | FG2 - VB1 | FG3 - VB3 | FG4 - VB3 | FG7 - VB7 | FG8 - VB7 | FG9 - VB9P | FG10 - VB9N | FG11 - VB7 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | gmin stepping | +0.0 | +0.0 | -0.0 | -0.0 | +0.0 | +0.0 | -0.1 | -0.1 | +0.0 |
| ss_cold | gmin stepping | +0.0 | +0.0 | -0.0 | -0.0 | +0.0 | +0.0 | -0.0 | -0.0 | +0.0 |
| ss_hot | gmin stepping | +0.0 | +0.0 | -6.2 | -6.2 | +0.0 | +0.0 | -27 | -27 | +0.0 |
| ff_hot | gmin stepping | +0.0 | +0.0 | -5.7 | -5.7 | +0.0 | +0.0 | -22 | -22 | +0.0 |
| ff_cold | gmin stepping | +0.0 | +0.0 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | +0.0 |
| sf_cold | gmin stepping | +0.0 | +0.0 | -0.0 | -0.0 | -0.0 | +0.0 | -0.0 | -0.0 | +0.0 |
| fs_cold | gmin stepping | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | +0.0 | -0.0 | -0.0 | +0.0 |

Bias ends and each element's room (V). Room is VG - VSS for the pMOS kind (Xpr1, Xpr7, Xprc) and VDD - VG for the nMOS kind (Xpr3, Xpr9p, Xpr9n).

| corner | operating point | VB1 | VB3 | VB7 | VB9P | VB9N | Xpr1 room | Xpr3 room | Xpr7 room | Xpr9p room | Xpr9n room | Xprc room |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | gmin stepping | 0.646 | 0.355 | 0.545 | 0.316 | 0.316 | 0.604 | 0.191 | 0.517 | 0.286 | 0.286 | 0.503 |
| ss_cold | gmin stepping | 0.670 | 0.105 | 0.589 | 0.080 | 0.080 | 0.366 | 0.337 | 0.294 | 0.406 | 0.406 | 0.285 |
| ss_hot | gmin stepping | 0.655 | 0.334 | 0.538 | 0.320 | 0.320 | 0.637 | 0.227 | 0.518 | 0.314 | 0.314 | 0.520 |
| ff_hot | gmin stepping | 0.612 | 0.581 | 0.503 | 0.556 | 0.556 | 0.612 | 0.070 | 0.503 | 0.160 | 0.160 | 0.503 |
| ff_cold | gmin stepping | 0.634 | 0.351 | 0.559 | 0.317 | 0.317 | 0.511 | 0.172 | 0.452 | 0.249 | 0.249 | 0.436 |
| sf_cold | gmin stepping | 0.587 | 0.057 | 0.522 | 0.041 | 0.041 | 0.226 | 0.463 | 0.174 | 0.522 | 0.522 | 0.161 |
| fs_cold | gmin stepping | 0.680 | 0.331 | 0.606 | 0.303 | 0.303 | 0.627 | 0.060 | 0.565 | 0.128 | 0.128 | 0.553 |

Outputs, output stage current and gate currents. The gate currents come from a second run with 0 V sources on FG1 and FG9, and are left out where that run fell back to transient op.

| corner | operating point | OUTP (V) | OUTN (V) | M9 and M10 (uA) | M7, M8, MC7 and MC8 (uA) | into M1's gates (pA) | out of M9's gates (pA) |
|---|---|---|---|---|---|---|---|
| tt | gmin stepping | 0.404 | 0.404 | 20.87 | 20.87 | 0 | 0 |
| ss_cold | gmin stepping | 0.370 | 0.370 | 15.01 | 15.01 | 0 | 0 |
| ss_hot | gmin stepping | 0.387 | 0.387 | 20.59 | 20.59 | 0 | 0 |
| ff_hot | gmin stepping | 0.436 | 0.436 | 24.35 | 24.35 | 0 | 0 |
| ff_cold | gmin stepping | 0.423 | 0.423 | 20.51 | 20.51 | 0 | 0 |
| sf_cold | gmin stepping | 0.362 | 0.362 | 11.21 | 11.21 | 0 | 0 |
| fs_cold | gmin stepping | 0.380 | 0.380 | 18.20 | 18.20 | 0 | 0 |

The largest offset is -26.7 mV, at FG9 - VB9P at ss_hot (gmin stepping).
Not every gate is within 10 mV.

## ihp-sg13g2

Made by `python3 sizing/floating_gates/run.py ihp-sg13g2` in the repository root, with `gmin=1e-13 abstol=1e-15` from signoff/qfg_ota_ihp.toml.

Each floating gate against the bias end of its element (mV):

| corner | operating point | FG1 - VB1 | FG2 - VB1 | FG3 - VB3 | FG4 - VB3 | FG7 - VB7 | FG8 - VB7 | FG9 - VB9P | FG10 - VB9N |
|---|---|---|---|---|---|---|---|---|---|
| tt | gmin stepping | -1.9 | -1.9 | +4.0 | +4.0 | -1.2 | -1.2 | +1.9 | +1.9 |
| ss_cold | gmin stepping | -0.7 | -0.7 | +1.3 | +1.3 | -0.3 | -0.3 | +0.7 | +0.7 |
| ss_hot | gmin stepping | -0.9 | -0.9 | +1.8 | +1.8 | -0.6 | -0.6 | +1.0 | +1.0 |
| ff_hot | gmin stepping | -3.1 | -3.1 | +6.5 | +6.5 | -3.5 | -3.5 | +5.2 | +5.2 |
| ff_cold | gmin stepping | -2.8 | -2.7 | +5.7 | +5.7 | -1.8 | -1.8 | +2.3 | +2.3 |
| sf_cold | gmin stepping | -1.2 | -1.2 | +4.1 | +4.1 | -0.5 | -0.5 | +1.8 | +1.8 |
| fs_cold | gmin stepping | -2.1 | -2.1 | +1.7 | +1.7 | -1.2 | -1.2 | +0.9 | +0.9 |

Bias ends and each element's room (V). Room is VG - VSS for the pMOS kind (Xpr1) and VDD - VG for the nMOS kind (Xpr3, Xpr7, Xpr9p, Xpr9n).

| corner | operating point | VB1 | VB3 | VB7 | VB9P | VB9N | Xpr1 room | Xpr3 room | Xpr7 room | Xpr9p room | Xpr9n room |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | gmin stepping | 0.451 | 0.406 | 0.287 | 0.369 | 0.369 | 0.208 | 0.298 | 0.369 | 0.243 | 0.243 |
| ss_cold | gmin stepping | 0.496 | 0.293 | 0.346 | 0.267 | 0.267 | 0.145 | 0.261 | 0.153 | 0.221 | 0.221 |
| ss_hot | gmin stepping | 0.493 | 0.357 | 0.292 | 0.316 | 0.316 | 0.254 | 0.332 | 0.334 | 0.269 | 0.269 |
| ff_hot | gmin stepping | 0.411 | 0.527 | 0.232 | 0.480 | 0.480 | 0.260 | 0.293 | 0.566 | 0.252 | 0.252 |
| ff_cold | gmin stepping | 0.413 | 0.461 | 0.284 | 0.430 | 0.430 | 0.174 | 0.250 | 0.398 | 0.208 | 0.208 |
| sf_cold | gmin stepping | 0.477 | 0.361 | 0.331 | 0.333 | 0.333 | 0.211 | 0.209 | 0.193 | 0.168 | 0.168 |
| fs_cold | gmin stepping | 0.426 | 0.314 | 0.295 | 0.286 | 0.286 | 0.100 | 0.312 | 0.284 | 0.268 | 0.268 |

Outputs, output stage current and gate currents. The gate currents come from a second run with 0 V sources on FG1 and FG9, and are left out where that run fell back to transient op.

| corner | operating point | OUTP (V) | OUTN (V) | M9 and M10 (uA) | M7 and M8 (uA) | into M1's gates (pA) | out of M9's gates (pA) |
|---|---|---|---|---|---|---|---|
| tt | gmin stepping | 0.389 | 0.389 | 20.40 | 20.40 | 1.56 | 46.6 |
| ss_cold | gmin stepping | 0.368 | 0.368 | 17.33 | 17.33 | 0.67 | 17.6 |
| ss_hot | gmin stepping | 0.367 | 0.367 | 19.52 | 19.52 | 0.73 | 21.3 |
| ff_hot | gmin stepping | 0.413 | 0.413 | 22.72 | 22.72 | 4.38 | 123 |
| ff_cold | gmin stepping | 0.412 | 0.412 | 21.46 | 21.46 | 2.73 | 71.8 |
| sf_cold | gmin stepping | 0.369 | 0.369 | 18.73 | 18.73 | 0.937 | 48.4 |
| fs_cold | gmin stepping | 0.370 | 0.370 | 18.70 | 18.70 | 2.05 | 25.5 |

The largest offset is +6.5 mV, at FG4 - VB3 at ff_hot (gmin stepping).
Every gate is within 10 mV.
