# div4-reference: the Ibias DAC's reference against the ring's need

## Failing case

The DAC took its 10 uA reference from the bias block's constant-gm cell. Through the real chain with
the bias block's currents the divider could not be calibrated at the extremes of the specification's
ranges: with ss devices, wcs passives, 1.14 V and -40 C code 31 free-ran below 1.528 GHz, and with ff
devices, bcs passives, 1.26 V and 125 C even code 0 was above 1.592 GHz (design review D1), so the
cross-temperature cases failed at ss_hot and ff_cold (`xtemp_failures` 5 and 3).

## What the ring needs and what the references give

A scratch deck (in `build/d1/`, not committed) ran the drawn divider free-running with the clock at
its common mode through 100 ohm, the converter's input load and `analog/div4_ctrl.spice` at code 16
with vctrl at vdd/2, fed from an ideal reference current of 5, 8, 12.5 and 20 uA into the DAC's
former 8-finger diode, and took by log-log interpolation the current that puts the ring at 1.56 GHz
(the ring's need). The same deck read the bias block's constant-gm output (`ib_dac`) and its vdd/2
over Rb output (`ib_cp`) at the operating point. It ran through `signoff sim` of a scratch
configuration at tt and the 16 extremes of process (ss, ff), supply (1.14, 1.26 V), temperature
(-40, 125 C) and passives (wcs, bcs), extracted divider. Currents in uA:

| Process | vdd (V) | Temp (C) | Passives | Need | Constant-gm | vdd/2 over Rb | New reference | Code at 1.528 GHz | Code at 1.592 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | typ | 10.28 | 9.93 | 25.36 | 47.65 | 13.7 | 16.3 |
| ff | 1.14 | -40 | bcs | 9.77 | 8.98 | 27.02 | 48.90 | 10.1 | 12.5 |
| ff | 1.14 | -40 | wcs | 10.06 | 7.03 | 22.31 | 39.90 | 21.9 | 25.0 |
| ff | 1.14 | 125 | bcs | 10.76 | 15.82 | 26.34 | 55.23 | 9.0 | 11.3 |
| ff | 1.14 | 125 | wcs | 11.06 | 12.35 | 22.22 | 45.59 | 19.8 | 22.7 |
| ff | 1.26 | -40 | bcs | 10.67 | 9.60 | 30.27 | 54.41 | 9.3 | 11.7 |
| ff | 1.26 | -40 | wcs | 10.97 | 7.53 | 25.03 | 44.48 | 20.7 | 23.7 |
| ff | 1.26 | 125 | bcs | 11.46 | 16.66 | 29.92 | 61.44 | 7.1 | 9.4 |
| ff | 1.26 | 125 | wcs | 11.81 | 13.00 | 25.29 | 50.84 | 17.5 | 20.3 |
| ss | 1.14 | -40 | bcs | 8.95 | 8.04 | 26.71 | 47.35 | 7.7 | 9.9 |
| ss | 1.14 | -40 | wcs | 9.24 | 6.27 | 22.04 | 38.58 | 19.0 | 21.9 |
| ss | 1.14 | 125 | bcs | 10.00 | 14.57 | 25.28 | 52.38 | 8.1 | 10.4 |
| ss | 1.14 | 125 | wcs | 10.31 | 11.33 | 21.11 | 42.88 | 19.3 | 22.2 |
| ss | 1.26 | -40 | bcs | 9.94 | 8.75 | 30.00 | 53.02 | 7.3 | 9.6 |
| ss | 1.26 | -40 | wcs | 10.25 | 6.83 | 24.80 | 43.31 | 18.4 | 21.3 |
| ss | 1.26 | 125 | bcs | 11.11 | 15.50 | 28.52 | 58.17 | 8.1 | 10.4 |
| ss | 1.26 | 125 | wcs | 11.43 | 12.05 | 23.64 | 47.41 | 19.5 | 22.4 |

How they drift, from the table:

- Temperature: the ring needs 10 to 12 % more current at 125 C than at -40 C. The constant-gm
  current rises 1.7 to 1.8 times, the vdd/2 over Rb current falls 1 to 4 %.
- Supply: the ring needs 9 to 11 % more at 1.26 V than at 1.14 V. The constant-gm current rises 7 to
  9 %, the Rb current 12 to 14 %, since it is vdd/2 over a resistor.
- Passives: the ring needs 3 % less with bcs than with wcs (smaller MIMs and rppd). Both references
  rise with bcs, the constant-gm current by 28 % and the Rb current by 21 %, so the passives widen the
  span that the DAC must cover with either reference.
- Process: ff needs 6 to 9 % more than ss. Both references move a few per cent.

Over the 17 points the ratio of need to reference spreads 2.21 times with the constant-gm current,
1.50 times with the Rb current alone, and 1.34 times with one part in five of constant-gm and four of
Rb (1.32 for a reference that did not move at all), the least of the mixes from 0 to 100 %.

## Fix

The bias block feeds the DAC from one constant-gm unit (10 uA at tt) and three fingers of the Rb
mirror (38 uA), 47.65 uA at tt, and the DAC's diode has 40 fingers, so a finger carries 1.19 uA at tt.
The DAC's base (35 fingers) and its five binary legs are unchanged, so a code step is the same share
of Idc as before, and the calibration's fit test (half the measured step and one count) and its count
of 32 cycles stay as they are (design review L7).

A first version had a 36-finger diode, centred on the ring of the table. The chain bench at tt then
put 1.56 GHz at code 10: with the real converter and div8 behind it the ring needs about 9 % less
current than with the converter's input capacitance alone. With 40 fingers the same bench puts it
near code 15. The last two columns of the table give the codes at which the ring reaches the two
targets, predicted from the ring's need with that 9 % taken off and Idc = (35 + code) times four
fingers' current plus 9.2 uA from vctrl/R1: from 7.1 to 25.0, so about 7 codes lie beyond each
target at every point. The chain bench measures those codes through the real chain at each corner
and at the other temperature extremes (`span_margin_codes`, row `div4_dac_span`).

## Through the real chain

The chain bench (`benches/chain.sp`, `signoff sim signoff/trock.toml chain --corner CORNER`, and
`signoff sim benches/crossings.toml chain --corner CORNER` at the crossings) counts every code at
mid-rail at the corner's temperature and searches the other temperature extremes for the two codes
that straddle the targets. Runs of the tree with the 40-finger diode, schematic with the divide-by-4
extracted; each cell gives the highest code below 1.528 GHz and the lowest above 1.592 GHz, and the
last column the fewer codes beyond a target (`span_margin_codes`):

| Corner | -40 C | 27 C | 125 C | span_margin_codes |
|---|---|---|---|---|
| tt (tt, 1.2 V) | 13, 16 | 13, 17 | 15, 18 | 14 |
| ss_hot (ss, 1.14 V, wcs) | 19, 23 | | 20, 24 | 8 |
| ff_cold (ff, 1.26 V, bcs) | 8, 11 | | 7, 11 | 8 |
| ss_cold (ss, 1.14 V, wcs) | 19, 23 | | 20, 24 | 8 |
| ff_hot_lv (ff, 1.14 V, bcs) | 9, 13 | | 10, 13 | 10 |
| ss_bcs (ss, 1.14 V, bcs) | 8, 12 | | 9, 12 | 9 |
| ff_wcs (ff, 1.26 V, wcs) | 18, 22 | | 17, 21 | 10 |

ss_hot and ss_cold share process, supply and passives, so their two temperature extremes are the same
runs. The lowest code below 1.528 GHz is 7 and the highest code above 1.592 GHz 24, close to the 7.1
and 25.0 predicted from the ring's need, and no code was miscounted. The chain bench at tt took 24.5
CPU minutes against 14.3 before, for 16 runs of search besides its 38 (9 at the other corners).

The model bench at ss_hot, where 5 of 18 cross-temperature cases had failed with the constant-gm
reference, gave `xtemp_failures` = 0 and a smallest margin of 169 mV (`signoff sim
signoff/trock.toml model --corner ss_hot`). The drawn divider's bench at tt trims to code 20 with the
bias block's current, against 15 in the chain: the ring in the chain reaches 1.56 GHz with about 9 %
less current than in that bench, whose converter input is a 15 fF load on each output.
