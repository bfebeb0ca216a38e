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
