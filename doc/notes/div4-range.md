# div4: input range over the control window

The divide-by-4 bench (`benches/div4.sp`) first trims Ibias as the calibration does. With the input
held at its common mode and vctrl at mid-rail, it runs a binary search on the free-running frequency
against 6.24 GHz / 4 and keeps the nearest of the chosen code and its neighbours. With that code it
drives the divider from two sine sources through 100 ohm a side and finds the lowest and highest
input that still divides, at vctrl = vdd/4, vdd/2 and 3vdd/4. An input counts as divided when the
mean output period in each of two windows of 4.5 output periods, after 3 ns, is within 0.2 % of four
input periods.

Each edge is found in 0.4 GHz steps outward until division fails and then by halving twice, so the
edge is the last input that divided, within 0.1 GHz. Mid-rail goes first and starts from 1.27 and
0.48 times four times the free-running frequency, where the edges sat at tt, and the window ends
start from the mid-rail edges. A whole corner takes 20 to 30 transients and about 2 CPU minutes.
The bench prints the highest lower edge as `fmin_ghz`, the lowest upper edge as `fmax_ghz` and the
trimmed code as `own_code`. The runs with the code trimmed at the other temperature extreme are in
`doc/notes/div4-temperature.md`.

## Sweep ends reported as edges

The bench used to step 0.1 GHz outward from 6.2 and 6.3 GHz for at most twelve steps at vdd/2 only,
so its 5.0 and 7.5 GHz at every corner were the ends of the sweep. At tt and 0.35 V a side the
divider really divides from 2.1 to 9.4 GHz at vdd/2 and from 2.1 to 9.3 GHz at vdd/4.

## Drive below the oscillator's smallest swing

The bench drove 0.35 V a side. Once the coil's loss follows temperature
(`doc/notes/coil-temperature.md`), the oscillator bench finds its smallest swing at ss_hot,
0.092 V a side in band 7 at vdd/4, so in the loop the divider could see far less drive than it was
tested with. The bench now drives 0.09 V a side at every corner, which keeps the architecture's rule
that the oscillator's smallest swing exceeds the bench's drive, if only just. At tt and vdd/2 that
narrows the range from 2.1 to 9.4 GHz down to 3.0 to 7.1 GHz.

## Results

Figures from `signoff sim signoff/trock.toml div4 --corner CORNER` on the schematic (the rows hold
the extracted layout, which is not drawn yet).

| Corner | Code | Free-running clk4 (GHz) | vdd/4 (GHz) | vdd/2 (GHz) | 3vdd/4 (GHz) | fmin_ghz | fmax_ghz | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 1.553 | 2.9 to 6.9 | 3.0 to 7.1 | 3.0 to 7.2 | 3.0 | 6.9 | 124 |
| ss_hot | 14 | 1.583 | 3.3 to 6.6 | 3.3 to 6.7 | 3.4 to 6.8 | 3.4 | 6.6 | 130 |
| ff_cold | 21 | 1.565 | 3.4 to 7.4 | 3.5 to 7.5 | 3.6 to 7.7 | 3.6 | 7.4 | 136 |

The lower edge is far below 5.8 GHz everywhere. The upper edge is lowest at vdd/4, where Idc is
smallest, and at ss_hot it misses the 6.7 GHz row by less than one step: 6.6 GHz divides and 6.7 GHz
does not. The same deck at ss_hot with the old drive of 0.35 V a side (a scratch run) divides from
2.3 to 7.9 GHz at vdd/4 with the same code, so the miss comes from the oscillator's swing at 125 °C
rather than from the divider's bias.

## Drive after the oscillator's tail change

The oscillator's tail was then strengthened (`doc/notes/vco-swing-hot.md`), which lifts the smallest
swing at ss_hot to 0.258 V a side, and the bench now drives 0.25 V a side. The table above is kept as
the record of the miss. With the new drive (`signoff sim signoff/trock.toml div4 --corner CORNER`,
schematic) the divider divides as follows.

| Corner | Code | fmin_ghz | fmax_ghz | CPU (s) |
|---|---|---|---|---|
| tt | 16 | 1.8 | 8.3 | 119 |
| ss_hot | 14 | 1.8 | 7.3 | 101 |
| ff_cold | 21 | 1.8 | 9.0 | 130 |

The low edge now lies below 1.8 GHz, where the bench's sweep stops, so `fmin_ghz` is an upper bound
on the real edge. That bound is all the row needs, since the row asks for 5.8 GHz at most.

