# Oscillator gain between the window trips

The oscillator has two varactor groups a side, biased far apart. The high group (13 fingers, 0.73 pF
coupling) hangs on vdd through 10 um of rppd that carries no DC current. The low group (12 fingers,
0.66 pF coupling) sits on a tap at 25/27 of the diode node one NMOS drop below `top`, 0.715 V at tt
with the tank still. The earlier bias put the low group one drop below `top` and the high group 35/75
of that drop below it (0.78 and 0.99 V at tt), with 13 fingers in each.

A group's capacitance step sits about a threshold below its gate bias, and the gate swing smears it
over roughly the swing either side. With the earlier bias both steps lay in the lower half of the
window. At ss_hot the swing is small (0.3 to 0.4 V a side against 0.5 at tt and 0.6 at ff_cold), so the
steps stayed narrow and the gain fell from about 800 MHz/V at the lower trip to under 400 MHz/V at
the upper one, while at ff_cold the wide swing left it nearly flat. With the groups far apart, most of
each step lies outside the trips at the small swing of ss_hot, and the larger swing of tt and
ff_cold spreads it into them. The gain between the trips then changes little with the corner. The
high group cannot go above vdd, so at the large swings the gain still sags in the last 50 mV below
the upper trip.

## Results

These are `signoff sim signoff/trock.toml vco --corner C` and `signoff sim signoff/trock.toml model
--corner C` on the varactor working tree based on 020053c (schematic oscillator, extracted
divide-by-4). The figures before the change are those of the clean-clone CI run of 0125930, which
the same bench on the unchanged tree of 020053c repeats at tt, ss_hot and ff_cold. The oscillator
bench now also prints `gain_lock_min_mhz_per_v` and `gain_lock_max_mhz_per_v`, the smallest and
largest gain between the trips over the bands whose range between the trips meets 32 x 191 to
199 MHz, the bands a reference can select.

| Oscillator bench | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| `fmin_window_ghz` (at most 6.112) | 5.645 (5.666) | 5.706 (5.719) | 5.549 (5.563) | 5.918 (5.935) | 5.367 (5.380) |
| `fmax_window_ghz` (at least 6.368) | 6.798 (6.841) | 7.049 (7.116) | 6.512 (6.536) | 7.075 (7.143) | 6.478 (6.500) |
| `overlap_window_pct` (at least 20) | 51.2 (54.5) | 42.8 (53.4) | 57.9 (58.5) | 49.9 (59.8) | 50.6 (50.9) |
| `fmin_ghz` / `fmax_ghz` | 5.599 / 6.862 | 5.642 / 7.121 | 5.510 / 6.580 | 5.859 / 7.145 | 5.328 / 6.549 |
| `overlap_pct` | 72.3 | 70.2 | 75.8 | 73.8 | 71.9 |
| `swing_min_v` (at least 0.25) | 0.494 (0.492) | 0.276 (0.268) | 0.606 (0.604) | 0.319 (0.313) | 0.594 (0.592) |
| `gain_lock_min_mhz_per_v` / `gain_lock_max_mhz_per_v` | 474 / 546 (517 / 586) | 483 / 548 (618 / 687) | 470 / 548 (479 / 547) | 445 / 506 | 495 / 561 |

Figures before the change are in parentheses. Every row is met. The passive crossings keep 3.2 % at
the bottom (5.918 GHz at ss_hot_bcs) and 1.7 % at the top (6.478 GHz at ff_cold_wcs) beyond the
locked range, against 2.9 and 2.1 % before. The one finger fewer in the low group and the smaller
coupling capacitor there pay for the fixed capacitance that the high group adds near inversion.

The model bench reads each band at vdd x [1/4, 3/8, 1/2, 5/8, 3/4], and its loop lines give the gain
of the segment in which each of the nine references locks. It was run at tt, ss_hot and ff_cold only.

| Model bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands selected | 4 to 8 | 7 to 10 | 1 to 5 |
| gain of the segments between the trips, those bands (MHz/V) | 488 to 555 (471 to 617) | 467 to 553 (481 to 782) | 461 to 545 (457 to 555) |
| gain at the nine lock points (MHz/V) | 488 to 555 | 481 to 553 | 461 to 545 |
| crossover at the lock points (MHz) | 3.62 to 4.06 | 3.33 to 3.77 | 3.70 to 4.28 |
| smallest phase margin (degrees) | 57.4 | 58.5 | 56.1 |
| `edge_margin_mv` (at least 0) | 110.6 (100.7) | 70.5 (46.0) | 68.1 (85.4) |
| `xtemp_failures` / `xtemp_margin_mv` | 0 / 123.8 | 0 / 121.6 | 0 / 74.0 |
| `jitter_ps` / `lock_time_us` | 0.411 / 7.66 | 0.539 / 7.77 | 0.305 / 7.82 |

Over the three corners the gain between the trips spans 461 to 555 MHz/V, 1.20 : 1 against 1.71 : 1
before, on the model's grid. The crossovers span 3.33 to 4.28 MHz, 1.29 : 1, because Icp times R is
not quite the same at every corner (85 uA and 17.9 kohm at ss_hot, 101 uA and 16.0 kohm at tt,
121 uA and 14.3 kohm at ff_cold in the model's parameters). The spread fits inside 4 MHz within
15 %, but its centre sits about 6 % low, so the two lowest lock points at ss_hot (192 and 193 MHz in
band 9, 3.33 MHz) fall just under 3.4 MHz. About 6 % more Icp times R, or gain, would centre it. With
the typical parameters (`model/params/typical.txt`), 100 uA and half a reference period of delay,
451, 539 and 629 MHz/V give 3.4, 4.0 and 4.6 MHz.

The model's segments hide some of the shape within a band. The scratch runs below, with 50 mV
segments, show the gain at tt about 23 % lower in the last segment below the upper trip than in the
middle of the window. Referred to 6.24 GHz, these segments span 432 to 559 MHz/V over the three
corners, 1.29 : 1, and the cube of frequency across the locked range adds up to 13 % on top of that.
So the local gain at a lock point may still vary by up to about 1.45 : 1 over the corners, where the
model sees 1.20 : 1.

Outside the trips the gain is lower than before, because the steps now lie beyond them (tt band 7:
370 MHz/V from vdd/4 to the lower trip and 345 MHz/V from the upper trip to 3vdd/4). A lock is only
accepted between the trips, and the edge margin above already includes the longer vctrl walk that
follows after a temperature change.

## What was tried

Each variant was run on a scratch copy of `benches/vco.sp` limited to one band a corner (band 7 at tt,
9 at ss_hot, 3 at ff_cold, near 6.24 GHz between the trips), with five more points evenly spaced
between the trips and a settling tolerance of 1.5 mV. The oscillator was a scratch copy of
`analog/vco.spice` from 020053c (schematic, extracted divide-by-4 as its load). Each corner's column
gives the slopes from the lower trip to mid-window and from there to the upper trip, and the local
spread takes the slope of each 50 mV segment, all referred to 6.24 GHz by the cube of frequency. An
empty cell was not run. "Tap" is the low group's share of the diode node, "drop" a share of the
diode's drop below `top`. None of these variants but P is in the tree.

| Variant | Low group | High group | tt (MHz/V) | ss_hot (MHz/V) | ff_cold (MHz/V) | Half-window spread | Local spread | Band 0 at the upper trip, ff_cold_wcs (GHz) |
|---|---|---|---|---|---|---|---|---|
| before | 13, one drop | 13, 35/75 drop | 600 / 507 | 799 / 510 | 535 / 485 | 1.65 | 2.34 | 6.500 (CI) |
| A | 10, tap 0.81 | 16, vdd | 508 / 440 | 398 / 537 | 517 / 469 | 1.35 | 1.53 | |
| B | 10, tap 0.81 | 16, top | 547 / 428 | 496 / 543 | 540 / 455 | 1.28 | 1.53 | |
| C | 10, one drop | 16, top | 605 / 529 | 669 / 633 |  | 1.26 | 1.50 | |
| E | 10, one drop | 16, vdd | 568 / 544 | 573 / 627 | 528 / 530 | 1.19 | 1.40 | |
| F | 12, 0.5 drop | 14, vdd | 621 / 622 | 763 / 831 | 561 / 551 | 1.51 | 1.69 | |
| G | 10, 0.7 drop | 16, vdd | 595 / 600 | 684 / 764 | 541 / 544 | 1.41 | 1.65 | |
| H | 12, 0.5 drop | 14, top | 656 / 603 | 852 / 827 | 586 / 534 | 1.59 | 1.80 | |
| I | 12, tap 0.93 | 16, vdd | 587 / 534 | 545 / 595 | 560 / 552 | 1.11 | 1.32 | 6.425 |
| J | 12, one drop | 14, vdd | 579 / 542 | 600 / 599 | 534 / 532 | 1.13 | 1.32 | 6.445 |
| L | 10, one drop | 16, vdd, coupling at 0.7 of the area | 519 / 527 | 525 / 587 | 467 / 520 | 1.26 | 1.60 | |
| O | 12, tap 0.93 | 14, vdd | 560 / 503 | 530 / 540 | 531 / 520 | 1.11 | 1.30 | 6.460 |
| P | 12, tap 0.93 | 13, vdd | 542 / 486 | 518 / 514 | 513 / 503 | 1.12 | 1.29 | 6.479 |
| Q | 12, one drop | 12, vdd | 542 / 504 | 569 / 544 | 498 / 508 | 1.15 | 1.30 | |

Moving either group into the window (F, G, H) makes the gain at ss_hot, whose steps are narrowest,
grow faster than at the other corners. A high group on vdd does better than one on `top` (A against B,
E against C), and a low group about 1.15 drops below `top` better than one drop or 1.4 drops (I and
O against J, A). More fingers raise the gain but lower every band, and band 0 at ff_cold_wcs then
misses 6.464 GHz (I, J, O). P keeps 1.7 % there and is the one in the tree, with its tap drawn as 2
and 25 um of rppd and the low group's coupling capacitors as 21 um squares.

A third group was not run on the bench. We searched two- and three-group arrangements in a model
built from scratch ngspice tables of one group's large-signal capacitance, driven by a sine at
6.24 GHz, against corner, swing and bias. It found no third level that helped, since no group can
sit above vdd. The model missed the bench by up to a third for groups far below the window, so it
only served to pick the variants above. A PMOS with its well on vctrl, tried in the same tables,
gained capacitance as vctrl rose over most of the window, the wrong sense, so it was dropped.

## Benches that start the varactor gates

The high group's bias node sits at vdd and does not follow `top`. The oscillator bench keeps it at its
operating point and takes only the low node's slope against `top` from its second operating point.
`blocks.Bench.varactor_bias` returns a slope for the low node only, and `modelbench.diode_targets`
holds a node without a slope at its level. The loop bench (`benches/pll.py`) starts the gates from
the operating point and the running means, as before.
