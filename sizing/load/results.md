# First-stage diode loads M5/M6 against the headroom bound

M5/M6 are diode-connected pMOS loads from VDD to VO1/VO2. The VB1 replica keeps the tail and M1 in saturation only if VSG5 + 0.2 V stays at or below 0.76 V at ss_cold and sf_cold, so VSG5 must stay at or below 560 mV at both cold corners (design review finding B1). M5 carries I5 = I1 - I3 + I11, which lies between about 0.9 uA and 6 uA. We ran the diode alone at 1, 2, 3.6 and 6 uA on both kits and looked for the smallest drawable device that meets the bound.

## Setup

| corner | sky130A section | ihp-sg13g2 section | supply | temperature |
|---|---|---|---|---|
| tt | tt | mos_tt | 0.80 V | 27 C |
| ss_cold | ss | mos_ss | 0.76 V | -40 C |
| sf_cold | sf | mos_sf | 0.76 V | -40 C |

- `sky130/sweep.spice` and `ihp/sweep.spice` sweep one finger (8 um on sky130A `sky130_fd_pr__pfet_01v8_lvt`, 5 um on ihp-sg13g2 `sg13_lv_pmos`) as a diode from VSG = 0.1 to 0.9 V in 1 mV steps, one finger per L. A device of N identical fingers in parallel carries N times the finger current at the same VSG, so the VSG of a device of total width N times the finger at I5 is the finger's VSG at I5/N. Widths are multiples of four fingers (four units a device), up to 192 um on sky130A and 100 um on ihp-sg13g2.
- gm/ID is the slope of the diode current less gds, divided by the current. gds comes from a second finger on the same gate with its drain 10 mV lower. Both are therefore taken at VSD = VSG.
- `sky130/check.spice` and `ihp/check.spice` draw the chosen M5 as four unit instances (sky130A units with `nf=2`, ihp-sg13g2 units with `ng=1`), feed it 1, 2, 3.6 and 6 uA and read the capacitances from an AC run at 1 MHz on copies held at the diode's operating point. The sky130A subcircuit has no diffusion area of its own, so the check deck gives every unit drain and source diffusions 0.29 um long across its width. The ihp-sg13g2 subcircuit computes its own.
- `run.py` copies every deck once per corner with the model section, temperature and supply replaced, runs each copy in a folder of its own under `/tmp/baytiler-load` (or `OUT`) beside a copy of the kit's `.spiceinit`, and prints the tables below. Every run has one thread, at most three run at once, and no deck uses random numbers. The twelve runs take about 10 s.

## sky130A

VSG in mV at tt / ss_cold / sf_cold from `sky130/sweep.spice`. An x marks a failure of the bound at ss_cold or sf_cold.

| L (um) | W (um) | 1 uA | 2 uA | 3.6 uA | 6 uA |
|---|---|---|---|---|---|
| 0.35 | 32 | 213 / 444 / 490 | 246 / 473 / 519 | 275 / 500 / 545 | 303 / 525 / 570 x |
| 0.35 | 64 | 184 / 416 / 463 | 213 / 444 / 490 | 240 / 469 / 514 | 266 / 492 / 537 |
| 0.35 | 96 | 167 / 402 / 449 | 196 / 427 / 474 | 222 / 451 / 497 | 246 / 473 / 519 |
| 0.35 | 128 | 156 / 391 / 439 | 184 / 416 / 463 | 209 / 439 / 486 | 232 / 461 / 506 |
| 0.35 | 160 | 147 / 384 / 431 | 175 / 408 / 455 | 199 / 430 / 477 | 222 / 451 / 497 |
| 0.35 | 192 | 141 / 377 / 425 | 167 / 402 / 449 | 191 / 423 / 470 | 213 / 444 / 490 |
| 0.5 | 32 | 314 / 543 / 594 x | 349 / 575 / 625 x | 381 / 604 / 654 x | 410 / 630 / 680 x |
| 0.5 | 64 | 281 / 513 / 565 x | 314 / 543 / 594 x | 343 / 570 / 621 x | 370 / 595 / 645 x |
| 0.5 | 96 | 263 / 497 / 549 | 294 / 525 / 577 x | 323 / 551 / 602 x | 349 / 575 / 625 x |
| 0.5 | 128 | 250 / 486 / 538 | 281 / 513 / 565 x | 308 / 538 / 589 x | 334 / 561 / 612 x |
| 0.5 | 160 | 241 / 477 / 530 | 271 / 504 / 556 | 298 / 529 / 580 x | 323 / 551 / 602 x |
| 0.5 | 192 | 233 / 470 / 523 | 263 / 497 / 549 | 289 / 521 / 572 x | 314 / 543 / 594 x |
| 1 | 32 | 402 / 621 / 676 x | 441 / 656 / 710 x | 477 / 686 / 741 x | 510 / 714 / 768 x |
| 1 | 64 | 364 / 588 / 642 x | 402 / 621 / 676 x | 435 / 651 / 705 x | 466 / 677 / 731 x |
| 1 | 96 | 343 / 568 / 623 x | 380 / 602 / 656 x | 412 / 630 / 685 x | 441 / 656 / 710 x |
| 1 | 128 | 329 / 555 / 609 x | 364 / 588 / 642 x | 396 / 616 / 671 x | 425 / 642 / 696 x |
| 1 | 160 | 318 / 545 / 599 x | 353 / 577 / 631 x | 384 / 605 / 660 x | 412 / 630 / 685 x |
| 1 | 192 | 309 / 536 / 591 x | 343 / 568 / 623 x | 374 / 596 / 651 x | 402 / 621 / 676 x |

Current of one 8 um finger at VSG = 560 mV, from `sky130/sweep.spice`. The widths and the largest I5 follow from the worse cold corner, which is sf_cold at every L.

| L (um) | tt | ss_cold | sf_cold | W for 1 uA | W for 6 uA | largest I5 at 192 um |
|---|---|---|---|---|---|---|
| 0.35 | 37.0 uA | 2.93 uA | 1.23 uA | 6.5 um | 39 um | 29.5 uA |
| 0.5 | 11.6 uA | 364 nA | 111 nA | 72 um | 433 um | 2.66 uA |
| 1 | 2.99 uA | 70 nA | 20 nA | 396 um | 2,378 um | 0.48 uA |

- Only L = 0.35 um meets the bound at 6 uA within 200 um. At L = 1 um no width up to 192 um meets it even at 1 uA, and the 621 mV at 192 um and 6 uA at ss_cold agrees with the earlier 618 mV at 194 um.
- sf_cold is the binding corner on sky130A at every L, because the kit's sf section makes the lvt pMOS slower than ss does.
- The least area for 1 to 3.6 uA is 32 um / 0.35 um (four units of one 8 um finger, 11 um2 of gate). It fails at 6 uA by 10 mV at sf_cold and holds up to 4.9 uA. The least area for 6 uA is 64 um / 0.35 um (four units of two 8 um fingers, 22 um2).

## ihp-sg13g2

VSG in mV at tt / ss_cold / sf_cold from `ihp/sweep.spice`. No entry fails the bound.

| L (um) | W (um) | 1 uA | 2 uA | 3.6 uA | 6 uA |
|---|---|---|---|---|---|
| 0.13 | 20 | 306 / 447 / 339 | 332 / 466 / 360 | 354 / 482 / 378 | 373 / 497 / 395 |
| 0.13 | 40 | 281 / 428 / 318 | 306 / 447 / 339 | 328 / 463 / 357 | 347 / 477 / 373 |
| 0.13 | 60 | 267 / 417 / 306 | 292 / 436 / 327 | 313 / 452 / 345 | 332 / 466 / 360 |
| 0.13 | 80 | 256 / 410 / 297 | 281 / 428 / 318 | 302 / 444 / 336 | 321 / 458 / 351 |
| 0.13 | 100 | 248 / 404 / 291 | 273 / 422 / 311 | 294 / 438 / 329 | 313 / 452 / 345 |
| 0.3 | 20 | 310 / 412 / 341 | 335 / 431 / 361 | 357 / 449 / 379 | 378 / 466 / 396 |
| 0.3 | 40 | 287 / 394 / 322 | 310 / 412 / 341 | 331 / 428 / 358 | 350 / 443 / 373 |
| 0.3 | 60 | 273 / 384 / 311 | 296 / 402 / 330 | 317 / 417 / 346 | 335 / 431 / 361 |
| 0.3 | 80 | 263 / 376 / 303 | 287 / 394 / 322 | 307 / 410 / 338 | 325 / 423 / 352 |
| 0.3 | 100 | 256 / 371 / 298 | 279 / 388 / 316 | 299 / 404 / 332 | 317 / 417 / 346 |
| 0.5 | 20 | 316 / 411 / 341 | 341 / 431 / 362 | 364 / 450 / 381 | 387 / 468 / 399 |
| 0.5 | 40 | 292 / 393 / 323 | 316 / 411 / 341 | 337 / 428 / 358 | 357 / 444 / 374 |
| 0.5 | 60 | 278 / 382 / 312 | 302 / 400 / 330 | 322 / 416 / 347 | 341 / 431 / 362 |
| 0.5 | 80 | 269 / 375 / 305 | 292 / 393 / 323 | 312 / 408 / 339 | 330 / 423 / 353 |
| 0.5 | 100 | 262 / 370 / 299 | 284 / 387 / 317 | 304 / 402 / 332 | 322 / 416 / 347 |
| 1 | 20 | 330 / 420 / 349 | 357 / 442 / 372 | 384 / 464 / 394 | 411 / 486 / 416 |
| 1 | 40 | 305 / 400 / 330 | 330 / 420 / 349 | 353 / 438 / 368 | 375 / 456 / 386 |
| 1 | 60 | 291 / 389 / 319 | 315 / 408 / 338 | 337 / 425 / 355 | 357 / 442 / 372 |
| 1 | 80 | 281 / 382 / 311 | 305 / 400 / 330 | 326 / 416 / 346 | 345 / 432 / 362 |
| 1 | 100 | 274 / 376 / 306 | 297 / 394 / 324 | 318 / 410 / 340 | 337 / 425 / 355 |

Current of one 5 um finger at VSG = 560 mV, from `ihp/sweep.spice`. ss_cold is the binding corner at every L.

| L (um) | tt | ss_cold | sf_cold | W for 6 uA | largest I5 at 20 um | largest I5 at 100 um |
|---|---|---|---|---|---|---|
| 0.13 | 43.4 uA | 9.06 uA | 44.7 uA | 3.3 um | 36 uA | 181 uA |
| 0.3 | 23.6 uA | 10.9 uA | 25.8 uA | 2.8 um | 43 uA | 217 uA |
| 0.5 | 16.7 uA | 8.45 uA | 19.0 uA | 3.6 um | 34 uA | 169 uA |
| 1 | 9.49 uA | 5.07 uA | 11.1 uA | 5.9 um | 20 uA | 101 uA |

- Every size in the sweep meets the bound at 6 uA. The smallest drawable device (four units of one 5 um finger, 20 um) holds it up to 20 uA or more at every L, so the bound does not set the size on this kit.
- The least area is 20 um / 0.13 um (2.6 um2), at 497 mV at ss_cold for 6 uA.

## Chosen devices

gm/ID in 1/V at tt / ss_cold / sf_cold, from the sweep decks. The plateau row is gm/ID at 1 nA a finger, the weak-inversion limit of the same device.

| I5 | sky130A, 64 um / 0.35 um | ihp-sg13g2, 20 um / 0.5 um |
|---|---|---|
| 1 uA | 21.1 / 24.7 / 25.4 | 28.3 / 36.3 / 35.7 |
| 2 uA | 19.7 / 22.7 / 23.4 | 26.2 / 32.9 / 32.6 |
| 3.6 uA | 18.5 / 21.2 / 21.7 | 23.6 / 29.2 / 28.9 |
| 6 uA | 17.5 / 20.0 / 20.4 | 20.9 / 25.4 / 25.3 |
| plateau | 24.5 / 33.7 / 33.9 | 30.9 / 40.6 / 39.8 |

- Both devices sit near weak inversion at 1 uA (86% of the plateau at tt on sky130A, 92% on ihp-sg13g2) and in moderate inversion at 6 uA (59 to 71% of the plateau).
- The check decks give the same VSG as the sweeps within 1.4 mV at every corner and current (sky130A 535.5 mV at sf_cold and 6 uA against 536.8 mV, ihp-sg13g2 468.3 mV at ss_cold in both). The sky130A check reads lower only at the cold corners, because the kit scales its corner threshold shift with the instance width (16 um a unit against 8 um a finger). The sweep figures are therefore slightly pessimistic.

Capacitances of the whole device (four units) at tt, from `sky130/check.spice` and `ihp/check.spice`. The node figure is what M5 alone adds to VO1, with gate and drain moved together.

| figure | sky130A at 1 uA | sky130A at 6 uA | ihp-sg13g2 at 1 uA | ihp-sg13g2 at 6 uA |
|---|---|---|---|---|
| VSG | 184 mV | 266 mV | 316 mV | 387 mV |
| cgg | 50 fF | 53 fF | 48 fF | 67 fF |
| cgd | 1.3 fF | 1.3 fF | 9.7 fF | 9.7 fF |
| node capacitance on VO1 | 80 fF | 80 fF | 41 fF | 51 fF |

At ss_cold and sf_cold the same figures move by less than 9% (check decks at those corners).

## M9 on the same gate

M9/M10 take their gates from VO1/VO2, so their current follows M5 only where both share one L. The table gives the current of a finger of each L at the VSG of the chosen M5 at 6 uA, over the current of a chosen finger, and gm/gds at that finger current with VSD = VSG (sweep decks).

| kit | L (um) | tt | ss_cold | sf_cold | gm/gds tt / ss / sf |
|---|---|---|---|---|---|
| sky130A | 0.35 | 1 | 1 | 1 | 8 / 13 / 14 |
| sky130A | 0.5 | 0.119 | 0.097 | 0.081 | 16 / 20 / 21 |
| sky130A | 1 | 0.022 | 0.020 | 0.015 | 51 / 56 / 55 |
| ihp-sg13g2 | 0.13 | 1.42 | 0.364 | 1.14 | 23 / 23 / 23 |
| ihp-sg13g2 | 0.3 | 1.22 | 1.08 | 1.10 | 87 / 94 / 86 |
| ihp-sg13g2 | 0.5 | 1 | 1 | 1 | 121 / 132 / 116 |
| ihp-sg13g2 | 1 | 0.64 | 0.67 | 0.69 | 160 / 177 / 153 |

- On sky130A an M9 at L = 1 um needs 45 to 67 times the width of an L = 0.35 um M9 for the same current, and the ratio moves by 45% between the corners. M9 at L = 2 um (finding B2) cannot take its bias from an M5 at 0.35 um. An M9 at 0.35 um has a gm/gds of 8 to 14, which the output-stage gain budget cannot carry. This conflict between B1 and B2 on sky130A must be settled in the architecture, for example by giving M9 a bias of its own through a pseudo-resistor as M7 has.
- On ihp-sg13g2 an L = 1 um finger follows an L = 0.5 um finger within 0.64 to 0.69, so an M9 at either L is usable. Equal L is still the better mirror.

## Recommendation

- sky130A: units of 16 um / 0.35 um, each two fingers of 8 um, four units a device (64 um / 0.35 um). It meets the bound at 6 uA with 537 mV at sf_cold and 492 mV at ss_cold, and holds it up to 9.8 uA, which covers the 25% mirror allowance of the budget. L = 0.35 um is the only length that reaches 6 uA within 200 um. Three fingers a unit (96 um) would raise the margin from 23 to 41 mV at the cost of 50% more gate and node capacitance.
- If a sky130A unit must stay one finger of at most 8 um, the device is 32 um / 0.35 um and the bound holds only up to 4.9 uA (570 mV at sf_cold at 6 uA).
- ihp-sg13g2: units of 5 um / 0.5 um in one finger, four units a device (20 um / 0.5 um). It meets the bound at 6 uA with 468 mV at ss_cold (92 mV margin, within 2 mV of the best length at this width, L = 0.3 um) and holds it up to 34 uA. L = 0.13 um has the least area but the lowest margin (63 mV), a gm/gds of 23 and the widest spread across corners. L = 1 um costs 18 mV of margin and doubles the gate area, and it is the choice if M9 must be 1 um long.
- B1 can be met at I5 = 6 uA on both kits. On sky130A it needs L = 0.35 um, which leaves the M9 conflict above.
- With the mismatch coefficients in the architecture (8.5 mV um for the sky130A pMOS, 2.2 mV um on ihp-sg13g2), the chosen gate areas of 22.4 um2 and 10 um2 give a threshold mismatch sigma of about 1.8 mV and 0.7 mV between M5 and M6. This is arithmetic, not a run.

## Not run

- ss_hot, ff_hot, ff_cold and fs_cold. The bound is stated at the cold slow corners only, but the low end of VSG5 at ff_hot was not looked at.
- Mismatch samples. Every figure is a corner figure.
- M5 inside the first stage or the replica stack. The diode was run alone, with its bulk on its source.
- Extraction. The sky130A junction areas are an assumption of the check deck, and the capacitances hold no wiring.
- The ihp-sg13g2 `ng` path with more than one finger a unit. The chosen units are single fingers.
- gm/gds away from VSD = VSG. M9 works at a larger VSD, where its gm/gds is higher.
