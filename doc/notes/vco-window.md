# Oscillator coverage inside the accepted window

ACQUIRE accepts a lock only between the window comparators' trips, near 3/8 and 5/8 of vdd (0.4505 and
0.7485 V at tt in the oscillator bench of d3ae765), while the oscillator rows are judged from vdd/4 to
3vdd/4 (design review D3). Inside the trips the bands must cover the locked range, 6.112 to 6.368
GHz, with at least 1.5 % to spare at each end (at most 6.022 GHz at the bottom, at least 6.464 GHz at
the top) and adjacent bands must overlap by at least 20 %, at tt, ss_hot and ff_cold and at the two
passive crossings where the tank reaches its extremes: ss_bcs (ss devices, bcs passives, 1.14 V, 125
C) and ff_wcs (ff devices, wcs passives, 1.26 V, -40 C). This is the item `band-window` in
`signoff/pending`.

Since d3ae765 the oscillator bench (`benches/vco.sp`) sweeps the comparators' own input once to
find their trips, takes its tuning points at vdd/4, the two trips, mid-rail and 3vdd/4, and prints
`fmin_window_ghz`, `fmax_window_ghz` and `overlap_window_pct` between the trips beside the rows'
figures over the whole window. At tt it gave the rows' figures of the earlier bench to the digits
printed (`fmin_ghz` 5.80183, `overlap_pct` 59.7397) and 24.08 % of overlap between the trips.

## Runs of the schematic oscillator

Each line below is `signoff sim signoff/trock.toml vco --corner C` at tt, ss_hot and ff_cold and
`signoff sim benches/crossings.toml vco --corner C` at ss_bcs and ff_wcs, on scratch copies of
`analog/vco.spice` from 3e893b8 (schematic oscillator, extracted divide-by-4 as its load). The figures
between the trips are taken from the table's points at 3/8 and 5/8 of vdd, which lie within 2 mV
of the trips. None of these variants is in the tree.

| Variant | Change | Smallest overlap inside, tt / ss_hot / ff_cold / ss_bcs / ff_wcs (%) | Lowest band at ss_bcs (GHz) | Highest band at ff_wcs (GHz) | Smallest swing at ss_hot (V) | Band 3 gain at tt (MHz/V) |
|---|---|---|---|---|---|---|
| tree | | 24.5 / 12.2 / 39.5 / 24.9 / 28.5 | 6.136 | 6.361 | 0.297 | 460 |
| a1 | varactors 18 fingers (+29 %), coupling caps 25 um, bank unit 5.8 um, fixed cap removed | 27.1 / 15.1 / 43.1 / 26.6 / 32.1 | 6.119 | 6.480 | 0.218 | 551 |
| a3 | a1 with the bank unit back at 5.5 um and the pair and header 25 % wider | 36.7 / 24.6 / 50.5 / 36.2 / 40.8 | 5.872 | 6.020 | 0.319 | 476 |
| a4 | as a3 with the pair and header 40 % wider | 37.7 / 25.7 / 51.2 / 37.2 / 41.5 | 5.670 | 5.743 | 0.350 | 426 |
| a5 | sizes of the tree; low varactor group biased at 0.55 of top, high group at 0.85 of top (a divider of its own) | 31.8 / 25.4 / 42.4 / 36.1 / 32.0 | 6.164 | 6.400 | 0.294 | 513 |
| a6 | as a5 at 0.60 and 0.80 of top | 35.3 / 29.4 / 43.6 / 39.1 / 33.5 | 6.170 | 6.405 | 0.290 | 540 |
| a7 | a6 with the bank unit 5.8 um and the fixed cap 6 um | 28.5 / 22.5 / 37.5 / 32.8 / 26.5 | 6.030 | 6.309 | 0.271 | 516 |
| a8 | as a7 with the groups at 0.65 and 0.75 of top | 30.7 / 25.2 / 38.0 / 35.3 / 27.3 | 6.033 | 6.311 | 0.268 | 532 |

The targets are at most 6.022 GHz in the lowest column and at least 6.464 GHz in the highest.

## What the runs show

- The varactor groups' biases set how much of their range falls between the trips. In the tree the
  gain is nearly flat over the whole window (band 0 at tt: 74, 89, 67 and 55 MHz a 0.15 V step from
  vdd/4), so only about half of each band's range lies between the trips. Biasing them
  at 0.60 and 0.80 of top (a6) gives each band about 17 % more range between the trips at no cost in
  swing (0.290 against 0.297 V at ss_hot), and lifts the smallest overlap at ss_hot from 12.2 to
  29.4 %. The gain between the trips rises by the same share (540 against 460 MHz/V at tt), which the
  loop's Icp times R must follow (design review D7). The bench's settling then targets the high
  group's gates at their own share of top, as it does for the low group.
- Coverage at the passive crossings is the harder part. Between ss_bcs and ff_wcs the same band moves
  by about 10 % (MIM capacitors and device capacitance both at their extremes, in the same
  direction), so the bands between the trips must span about 18.7 % at each corner: 6.022 GHz at
  ss_bcs to 6.464 GHz at ff_wcs is 7.3 % and the spread is added to it. With eight bands and 20 % of
  overlap, each band needs about 3.0 % of range between the trips, where at ss_hot it has 2.0 to 2.4 %
  in the tree and 2.5 to 2.9 % in a6. The ratio of the highest band at ff_wcs to the lowest at ss_bcs is 1.037 in the tree,
  1.038 in a6, 1.046 in a7 and 1.059 in a1, against 1.073 needed.
- Larger varactors widen the range but load the tank (a1: swing 0.218 V at ss_hot, under the 0.25 V
  of `vco_swing`). A wider pair restores the swing (a3, a4) but its capacitance takes back the range,
  and a larger bank unit (a7) spends the overlap that the biases gave.
- So three bank bits cannot meet both crossings with the margins above within the swing row. A fourth
  bank bit lets the steps stay well inside a band's range: with the range of a6 (2.5 to 2.9 % a band
  at ss_hot), sixteen bands 1.4 % apart overlap by about half and span about 23 %, where 18.7 % is
  needed. The band search, the BAND register, the model and every bench that sets a band follow it,
  and the model and oscillator benches run twice the bands. That is the next change for this item;
  the biases of a6 go with it.

## Four bank bits

The bank now has four binary-weighted bits (`band3` to `band0`, band 0 the fastest), a departure
from the three-bit bank of the plan. Each unit is a pair of 4.7 x 4.7 um MIM capacitors (33 fF a
side), switched by 12 um of NMOS a unit as before. The fixed capacitor XCF across the tank is gone,
so its 38 fF make room for the off-state load of eight more units in band 0. Each varactor group has
13 fingers instead of 14, which raises every band by about 0.3 % and puts the two crossings' margins
closer to each other.

The varactor biases no longer hang on `top` through plain dividers. A wide diode-connected
`sg13_lv_nmos` (20 x 0.5 um, about 50 uA) sets the low group one diode drop below `top`, and the
high group sits 35/75 of that drop below `top` on a divider across it. At tt that is 0.78 and
0.99 V. The drop grows by about 0.45 mV/K as the part cools, which is what holds a lock inside the
pump's range over temperature (`doc/notes/vco-drift.md`). The bias draws about the same current as
the two dividers of a6.

The bench (`benches/vco.sp`) runs the sixteen bands at four points each, vdd/4, the two trips and
3vdd/4, since the mid-rail point fed only the gain, which is now taken between the trips. Because
the bias nodes no longer follow `top` in proportion, the bench takes their slope against `top` from
a second operating point 10 mV up in supply. A scratch run with the old fixed share stalled at
5.4 mV from its bias condition at ss_hot_bcs and -40 C. A corner took 5.0 to 6.9 CPU minutes in
the runs below, 5.1 at tt against 3.3 for the eight-band bench of 2dab160 at tt on the same machine.

### Runs of the candidate

Each column is `signoff sim signoff/trock.toml vco --corner C` on the osc4 working tree based on
2dab160 (schematic oscillator, extracted divide-by-4 as its load).

| Figure | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| `trip_low_v` / `trip_high_v` | 0.4505 / 0.7485 | 0.4283 / 0.7115 | 0.4734 / 0.7865 | 0.4276 / 0.7110 | 0.4734 / 0.7865 |
| `fmin_window_ghz` (at most 6.022) | 5.666 | 5.719 | 5.563 | 5.935 | 5.380 |
| `fmax_window_ghz` (at least 6.464) | 6.841 | 7.116 | 6.536 | 7.143 | 6.500 |
| `overlap_window_pct` (at least 20) | 54.5 | 53.4 | 58.5 | 59.8 | 50.9 |
| `fmin_ghz` | 5.590 | 5.616 | 5.496 | 5.837 | 5.317 |
| `fmax_ghz` | 6.911 | 7.175 | 6.614 | 7.199 | 6.582 |
| `overlap_pct` | 76.9 | 75.8 | 79.7 | 78.8 | 76.1 |
| `swing_min_v` (at least 0.25) | 0.492 | 0.268 | 0.604 | 0.313 | 0.592 |
| `gain_min_mhz_per_v` / `gain_max_mhz_per_v` | 452 / 653 | 575 / 806 | 398 / 547 | 564 / 764 | 381 / 564 |

Every target is met at every corner. The closest are the top of band 0 at ff_cold_wcs (6.500 GHz,
0.6 % beyond 6.464) and the swing at ss_hot (0.268 V). Between the trips each band spans 2.4 to
2.9 % at tt and the steps are 0.9 to 1.3 %, the largest where bit 2 first switches (band 3 to 4).

The gain between the trips is higher than before, because each band keeps more of its range between
the trips: 452 to 653 MHz/V at tt, against 394 to 521 MHz/V for the eight bands of the bench of
2dab160 at tt (the same run as its CPU time above). The loop's Icp times R must follow it (design
review D7), and the spread within the accepted window (E5) is not judged here.

### What was tried

These runs used a scratch copy of the bench limited to bands 0 and 15 at the four points, on
scratch copies of the oscillator (schematic, extracted divide-by-4). The drift margin is worked out
as in `doc/notes/vco-drift.md`, at the corners named in its column only. An empty cell was not run.
None of these variants is in the tree.

| Variant | Change | Band 15 at the lower trip, ss_hot_bcs (GHz) | Band 0 at the upper trip, ff_cold_wcs (GHz) | Worst drift margin (mV) |
|---|---|---|---|---|
| b1 | four bits, 4.5 um unit, no XCF, biases of a6 (0.60 and 0.80 of top) | 6.032 | 6.528 | -1.5 at ff_cold_wcs, 5.0 at ff_cold |
| b2 | b1 with a 4.7 um unit and the high group at 0.72 of top | | | -5.6 at ff_cold |
| b3 | b2 with the high group at 0.88 of top | | 6.500 | 5.6 at ff_cold_wcs |
| b4 | b3 with the high group 35/75 of an NMOS diode's drop below top | | 6.506 | 25.1 at ff_cold_wcs |
| b5 | b4 with the low group one diode drop below top, each group with a diode of its own | 5.918 | 6.479 | 81.4 at ff_cold_wcs, 83.2 at ff_cold |

The biases of a6 with a finer bank nearly meet coverage (b1), but the lock on the upper trip at
125 C then needs vctrl at 3vdd/4 or beyond when cooled. Moving the high group along top barely
helps (b2, b3). A bias that falls as the part cools does (b4, b5). The candidate is b5 with one
diode shared by both groups and 13 varactor fingers, which moved band 0 at ff_cold_wcs from 6.479 to
6.500 GHz.

A bias that follows the NMOS threshold, with the diode in the lower leg of the divider, was not
run. The runs show that the cold curves lie lower near the upper trip even though the threshold rises
as the part cools, which alone would move them the other way, so such a bias would take away the
part of the drift that helps.

The first clean-clone CI run of the four-bit tree (c127abf) failed in the chain bench, whose
oscillator, held off as the calibration holds it, still had three band pins, so ngspice stopped on
the instance. The bench now ties all four low (0125930). Every bench that instantiates the
oscillator by hand was then read for its pin count, and the next CI run (0125930) passed.
