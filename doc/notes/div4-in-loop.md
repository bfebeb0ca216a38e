# div4: the drawn divider in the loop

Every bench of `signoff/trock.toml` now simulates the divide-by-4 from its extracted layout (the
`[[cell]]` entry with `layout = "build/layout/div4.gds"` and `parasitics = "c"`), so the chain, pump,
model and loop benches all carry the drawn ring, its clock tree and its coupling network. The figures
below come from `signoff sim signoff/trock.toml BENCH --corner CORNER` (schematic, with the
divide-by-4 extracted), and the README gives the figures of the sign-off run. Putting the drawn
divider there moved three things.

## DAC

The drawn ring runs at 0.86 to 0.89 of the schematic's speed (`doc/notes/div4-layout.md`), so the
calibrated codes climbed. In the chain bench, which takes its reference current from the bias block,
the codes nearest 1.56 GHz with the old DAC (a base of 13 units and 2 uA a unit, before the sink's
1:4) were 19 at tt, 13 at ss_hot and 24 to 25 at ff_cold. A first rescale raised the base to 16
units. The chain bench then found 1.56 GHz at code 16 at tt (1.55 GHz), code 10 at ss_hot (1.57 GHz)
and codes 21 to 22 at ff_cold (1.55 and 1.59 GHz), but the top of the range came to lie in the
currents at which the drawn ring stops at ss_hot: codes 25 to 31 did not run from the operating point
in the chain bench, and in the model bench's sweep, which steps the codes on a running ring, codes
28 to 31 read zero. The model's loss cases at code 31 then found the prescaler silent, so ref_loss
never rose in 14 cases (`doc/notes/model-silent-prescaler.md`).

The DAC now takes 1.25 uA a finger (eight reference fingers instead of five), and its base has 35
fingers. Code 16 carries the same current as code 16 of the 16-unit base, while code 31 carries
41 of the old units, below the 43 at which the sweep at ss_hot last ran, and a code step is 0.63 of
the old one. Code 0 carries 22 of the old units, so the slowest code free-runs faster than before.

## Oscillator

A first change of the divider, with clocked tails twice as wide, loaded the tank with about 38 fF
more and took 11 % of the oscillator's smallest swing at ss_hot. The oscillator was strengthened for
it: the NMOS pair went from 64 to 72 um and the tail reference resistor from 7 to 5.4 kohm. Those
tails were dropped again, and the fixed tank capacitor XCF, which had been removed, came back at
38 fF instead of 58 fF to centre the bands for the drawn divider's clock input.

| Corner | Design | fmin (GHz) | fmax (GHz) | Overlap (%) | Smallest swing (V a side) |
|---|---|---|---|---|---|
| tt | schematic divider, old oscillator | 5.862 | 6.826 | 59.7 | 0.482 |
| tt | drawn divider, committed oscillator | 5.811 | 6.745 | 59.7 | 0.494 |
| ss_hot | schematic divider, old oscillator | 5.928 | 7.039 | 55.9 | 0.258 |
| ss_hot | drawn divider, committed oscillator | 5.905 | 6.982 | 55.2 | 0.292 |
| ff_cold | schematic divider, old oscillator | 5.747 | 6.577 | 65.1 | 0.595 |
| ff_cold | drawn divider, committed oscillator | 5.683 | 6.481 | 65.2 | 0.604 |

The oscillator bench first withheld its ff_cold figures, because band 7 at vdd/4 now runs below
5.71 GHz, where its counting window of 0.8 to 2.2 ns held fewer than eight rising crossings. The
window now ends at 2.5 ns, which counts eight crossings down to 4.7 GHz.

## Loop start

The loop bench's chain starts from the balanced operating point with the tank kicked. A balanced ring
under a symmetric clock need not part on its own, and with the wider tails it did not. On the chip
the divider free-runs while the oscillator is off and is already running when the oscillator starts,
so every chain run of the loop bench now kicks the ring apart with 5 fC across q at the start
(`Bench.RING_KICK` in `benches/blocks.py`). The kick is a current pulse rather than an .ic on the
ring, since an .ic there stopped the operating point at ff_cold.

The loop bench gave the following with the DAC's 16-unit base and otherwise the committed circuits.

| Corner | Lock error (ps) | Static error (ps) | Count error | Correction (%) | Power (mW) | Model error (%) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 25.9 | 24.5 | 0 | 66.2 | 8.83 | 4.9 | 19.7 |
| ss_hot | 46.1 | 44.9 | 0 | 83.1 | 6.83 | 5.0 | 17.9 |
| ff_cold | 16.6 | 15.9 | 0 | 69.7 | 11.05 | 5.1 | 21.3 |

The loop bench now takes about 20 CPU minutes a corner, against 11 to 13 with the schematic divider,
and its `minutes` went from 45 to 55. The static error at ss_hot is twice what it was with the
schematic divider (21.3 ps) and leaves 4 ps to the 50 ps row; its cause was not traced.
