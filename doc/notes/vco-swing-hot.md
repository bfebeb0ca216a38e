# Oscillator: small swing at ss_hot

Once the coil's loss followed temperature (Q of 7.3 at 125 °C, `doc/notes/coil-temperature.md`), the
oscillator bench found a smallest swing of 0.092 V a side at ss_hot (band 7 at vdd/4). The
divide-by-4 bench must drive its input no harder than that, and at 0.09 V a side the divider at
ss_hot divided only up to 6.6 GHz at vdd/4, against the specification's 6.7 GHz.

## Cause

The tail took a 50 uA reference from a 14 kohm rppd into one diode finger and mirrored it 64 times,
which would be 3.2 mA. At the operating point the core drew only 2.1 mA at tt and 1.46 mA at ss_hot,
with the tail node at 94 and 78 mV. The tail was already in triode, so the current was set by the
stack of the two pairs, and the reference only set the tail's on-resistance through its gate. At
ss_hot the slow devices, the low supply and the hot tank all take from the same margin. In band 7,
where the bank adds the most loss and capacitance, the pairs' transconductance barely covered the
tank's loss and the swing collapsed.

## Trials

Each trial ran band 7 at vdd/4 at ss_hot for 10 ns from a differential kick, with the coil and the
divide-by-4 attached, and took the swing and the mean core current over the last 3 ns (scratch
transient, schematic). These runs are shorter than the bench's settled points and read the original
design at 0.072 V where the bench reads 0.092 V, so they only rank the options.

| Change | Core current (mA) | Swing (V a side) |
|---|---|---|
| none | 1.50 | 0.072 |
| reference resistor halved (7 kohm) | 2.00 | 0.18 |
| reference resistor halved and 96 tail fingers | 2.38 | 0.24 |
| both pairs 1.5 times wider | 2.01 | 0.21 |
| all three | 3.40 | 0.34 |

We kept the stronger reference and the wider tail. That change puts no capacitance on the tank, and the core
stays within its 6 mW at tt, while wider pairs would have loaded the tank and needed the bank
retuned.

## What changed

| Device | Before | After |
|---|---|---|
| XRB (reference resistor) | rppd 1u x 55u, 14 kohm, 50 uA | rppd 1u x 27u, 7 kohm, about 90 uA at tt |
| XMR (reference switch) | 2 um | 4 um, so its drop stays near 50 mV |
| XMT (tail) | 64 fingers of 4u x 0.3u | 96 fingers |
| XCF (fixed tank capacitor) | 96 fF | 58 fF |

The tail now sits at 50 to 60 mV while the oscillator runs and acts as a low-ohmic switch rather
than a current source. Note that the core current therefore follows the supply and the process more
than before. At ff_cold the core draws about 4.8 mA in band 7 at vdd/4 (scratch transient).

The first run of these changes kept the 96 fF fixed capacitor. The stronger oscillation pulled the
bands down, by about 2 % at tt, where the bench gave 5.710 to 6.592 GHz with a smallest swing of
0.480 V. At ss_hot it gave 5.751 to 6.760 GHz, 56.7 % overlap and a smallest swing of 0.243 V. At
ff_cold the table was withheld (see the rise count below), but band 0 reached only 6.387 GHz against
the 6.368 GHz that the locked range needs. XCF therefore went from 96 to 58 fF, which raises the bank
by about 3 % and leaves it roughly the same margin to the locked range at the low end (ss_hot) and
at the high end (ff_cold).

## Results

The oscillator figures come from `signoff sim signoff/trock.toml vco --corner CORNER` on the
schematic. Before the change the runs used the committed bench. The runs of the new design used a
copy of `benches/vco.sp` that differs in one line, which rounds the count of rising crossings to a
whole number (see below). At ss_hot the committed bench gives exactly the same figures in 172 s.
The gain is the mid-window slope from band 7 to band 0.

| Corner | Design | fmin (GHz) | fmax (GHz) | Overlap (%) | Gain (MHz/V) | Smallest swing (V a side) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | before | 5.819 | 6.714 | 56.8 | 342 to 433 | 0.366 | 198 |
| tt | after | 5.862 | 6.826 | 59.7 | 405 to 540 | 0.482 | 220 |
| ss_hot | before | 5.750 | 6.862 | 60.2 | 499 to 597 | 0.092 | 221 |
| ss_hot | after | 5.928 | 7.040 | 55.9 | 439 to 591 | 0.258 | 168 |
| ff_cold | before | 5.720 | 6.472 | 58.4 | 306 to 376 | 0.481 | 218 |
| ff_cold | after | 5.747 | 6.577 | 65.1 | 404 to 519 | 0.595 | 229 |

The smallest swing is still found in band 7 at vdd/4 at every corner. At tt the core draws 3.9 mA
(4.7 mW) in band 7 at vdd/4 and 3.4 mA in band 0 at 3vdd/4, where it drew 2.7 mA before (scratch
transient, schematic). The loop bench has not been rerun with the new oscillator, so its power and
its model agreement still hold the old oscillator. Note that the loop sees about 20 % more
oscillator gain at tt than before.

The divide-by-4 bench now drives 0.25 V a side, the smallest swing rounded down. Its figures come
from `signoff sim signoff/trock.toml div4 --corner CORNER` on the schematic. At 0.25 V every corner
still divides at 1.8 GHz, where the bench's sweep ends, so the lower edge is at most 1.8 GHz.

| Corner | Drive (V a side) | Code | vdd/4 (GHz) | vdd/2 (GHz) | 3vdd/4 (GHz) | fmax_ghz | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.09 | 16 | 2.9 to 6.9 | 3.0 to 7.1 | 3.0 to 7.2 | 6.9 | 124 |
| tt | 0.25 | 16 | 1.8 to 8.3 | 1.8 to 8.4 | 1.8 to 8.5 | 8.3 | 119 |
| ss_hot | 0.09 | 14 | 3.3 to 6.6 | 3.3 to 6.7 | 3.4 to 6.8 | 6.6 | 130 |
| ss_hot | 0.25 | 14 | 1.8 to 7.3 | 1.8 to 7.4 | 1.8 to 7.5 | 7.3 | 101 |
| ff_cold | 0.09 | 21 | 3.4 to 7.4 | 3.5 to 7.5 | 3.6 to 7.7 | 7.4 | 136 |
| ff_cold | 0.25 | 21 | 1.8 to 9.0 | 1.8 to 9.1 | 1.8 to 9.2 | 9.0 | 130 |

Every oscillator row and both divider rows are met at the three corners, the oscillator rows at tt
and ff_cold with the rounded count. The crossings of the specification's ranges were not run.

## Rise count in the oscillator bench

The bench counts the rising crossings of a run as `mean(counted)*(n-1)` and accepts the point when
that count reaches 8. For exactly eight crossings the product can come out as 8 minus 9e-16, and the
point is then reported as not oscillating. In the first run of these changes this withheld four
points at tt (bands 4 to 7 at vdd/2) and six at ff_cold. We reran tt band 4 at vdd/2 from the
bench's own starting state in a scratch deck and found a steady swing of 0.5 V a side with eight
crossings in the window, which the bench's expression read as 7.999999999999999. With the count
rounded (`floor(mean(counted)*(n-1) + 0.5)`), the same design passed every point at tt and all but
two at ff_cold, and no accepted point changes.

With the committed bench, the new design's runs at tt and ff_cold still report two and four points
as not oscillating and give no figures, so the oscillator rows at those corners stay unmeasured until
the bench rounds its count.

Note also that the counting window (0.8 to 2.2 ns) holds eight rising crossings for every phase only
above about 5.71 GHz. With the old fixed capacitor, ff_cold ran down to 5.62 GHz, and the two points
that still failed with the rounded count (band 6 at vdd/4 and band 7 at 3vdd/8) lie near that
limit, although we did not rerun them alone. The lowest point of the new design is 5.747 GHz.
