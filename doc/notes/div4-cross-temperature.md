# div4: tail bias from a replica of the tail stack

The divider's clocked tails now take their gate bias from a replica of the tail stack instead of the
clock's own level. Each clock phase drives its two tail gates through a 25 um MIM, and a 20 kohm rppd
holds those gates at the level where a copy of one tail finger, on a copy of the tail source, carries
5/32 Idc. With the clock at rest the four tails then carry 2.5 Idc at every corner and temperature. The
tail source is split in two, one for the clk_n latches (1 and 3) and one for the clk_p latches (2 and 4).

The cause is in `doc/notes/div4-tail-headroom.md`. In free run the oscillator is off and holds the
tank, and so the tail gates, near 0.51 vdd. The tail current was set by that level less the NMOS
threshold while the loads follow Idc. At ss, 1.14 V and -40 C codes 15 to 31 did not start, so a part
at ss calibrated cold found no running code (`doc/notes/div4-temperature.md`), and at ss_hot codes 30
and 31 did not start from the operating point in the chain bench.

## Scratch deck

Every attempt was judged first in a small free-running deck (not committed) with the schematic
div4 and div4_ctrl, ideal 10 uA and 20 uA references, vctrl at mid-rail, 15 fF on each output and the
clock held at vdd/2 through 100 ohm as in `benches/div4.sp`. A run is 11 ns long in 10 ps steps, and a
code counts as running when q swings more than 50 mV over the last 4 ns and crosses at least twice
there. Each code
started in two ways, from the operating point with 0.1 V across l1 (as the div4 bench's trim) and from
the operating point with 0.2 fC across q (as the chain bench). At ff_cold two more starts looked for
the latched state of `doc/notes/chain-ring-start.md`: from 0 V with both supplies ramped in 1 ns
(300 ns run, kick at 200 ns, read over the last 20 ns), and from that state forced by `.ic` (l1 and l3
at 0.2 V, i and q at vdd). The four conditions were the ones that stopped the earlier attempts.

| Condition | Devices, supply, temperature | Passives | Codes |
|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 C | wcs | 15, 24, 31 |
| ss_hot | ss, 1.14 V, 125 C | wcs | 24 to 31 |
| ff_cold | ff, 1.26 V, -40 C | bcs | 0, 3, 16 |
| ff_hot | ff, 1.26 V, 125 C | bcs | 0, 8, 31 |

The first and last are the div4 bench's other-temperature trims at ss_hot and ff_cold. Here the
temperature came from the deck's `.temp`, which gives the same devices as `option temp` after a reset.

With the committed circuit the deck found what the benches had found: at ss_cold codes 15, 24 and 31
sat still (ts at 0.035 V, no swing) from both starts, at ff_hot the operating point of code 8 was the
latched state, and at ff_cold code 3 started from 0 V ended in the latched state, as did the forced
start. The schematic ran codes 24 to 31 at ss_hot (2.28 to 2.58 GHz, 0.45 to 0.52 V across q).

## Attempt 1: clock inputs held at the replica's level

The first repair was the one that `doc/notes/div4-tail-headroom.md` proposed. A PMOS copy of the load
diode feeds k/16 Idc into a diode-connected copy of one 8 um tail finger on a 1/16 copy of the tail
source, and two 20 kohm rppd hold clk_p and clk_n at that level. The four tails then carry k Idc in
free run. In the deck the clock inputs had only 0.5 pF each to ground, so the replica alone held them.

| k (tail current in Idc) | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 2 | every code runs, 0.25 V | codes 24 to 31 do not start from the kick | runs from the operating point | runs |
| 3 | every code runs, 1.54 to 2.06 GHz, 0.87 V | every code runs, 1.06 V | runs, also from 0 V | runs |
| 4 | latched at every code | latched | latched | latched |

The hold level at k = 3 went from 0.53 V (ff_hot, code 0) to 0.75 V (ss_cold, code 31). From 0 V at
ff_cold codes 0, 3 and 16 ran at 1.25, 1.30 and 1.59 GHz. The forced latched state at ff_cold code 3
and ff_hot code 8 stayed latched, so the start from 0 V only happened to miss it.

We dropped it for two reasons. The oscillator holds its tank at 0.51 vdd through about 8 kohm while it
is off, which would override a divider-side hold through 20 kohm, so this repair also needs the
oscillator's off state to take its level from the divider. And the latched state is still a stable
solution of the ring.

## Attempt 2: AC-coupled tails on the replica's level

The same replica (k = 3) biases the tail gates directly, each phase reaching its two tail gates through
a 0.94 pF MIM, with 20 kohm from the replica. The tank's level then no longer matters, and nothing
outside the divider changes. Every code ran at all four conditions from both operating-point starts
(ss_cold 1.57 to 2.06 GHz at 0.88 V or more). From 0 V at ff_cold, codes 0, 3 and 16 all ended in the
latched state (l1 and l3 at 0.19 V, q at 1.26 V), and the forced state at code 3 stayed latched. We
dropped it for the latched state.

## Attempt 3: one tail source a clock phase

In the latched state latches 1 and 3 carry the current of all four tails, more than their loads can
supply, so their outputs collapse and hold latches 2 and 4 off.
With attempt 2's bias, each phase now gets its own copy of the 128 um source, and the replica's source
is 1/8 of one of them. Latches 1 and 3 can then draw no more than their own source gives them,
which is what they carry in normal free run. Every code ran at all four conditions from every start, the
start from 0 V and the forced latched state included.

| k | ss_cold (GHz, V) | ss_hot (GHz, V) | ff_cold (GHz, V) | ff_hot (GHz, V) | ff_cold from 0 V (GHz) |
|---|---|---|---|---|---|
| 3 | 1.60 to 2.12, 0.84 | 1.76 to 2.01, 1.04 | 1.21 to 1.69, 1.41 | 1.25 to 2.03, 1.54 | 1.25, 1.33, 1.65 |
| 2.5 | 2.03 to 2.59, 0.42 | 2.15 to 2.41, 0.59 | 1.34 to 1.96, 0.92 | 1.33 to 2.24, 1.15 | 1.42, 1.52, 1.92 |

The frequencies are those of q (the ring's output, clk4) and the swing the smallest across q over the
codes and starts. We kept this attempt. It went first into the schematic and the drawing with k = 3.
The extracted div4 bench at ss_hot then trimmed to code 31, at 1.514 GHz against 1.56 GHz, because the
drawn ring with 3 Idc runs at about 0.79 of its schematic. It divided from 3.8 to 8.0 GHz with that
code and from 3.8 to 7.9 GHz with the code trimmed at -40 C (code 29). k = 2.5 runs the ring about 20 %
faster, still at every code and start above, so the replica's PMOS went from 3 to 2.5 um (five
0.5 um fingers, as in the scratch runs).

## Drawing

`layout/div4.py` puts the second source under the substrate rail below the first, mirrored, with the
replica's 1/8 source beside it. The replica tail finger stands below the sources with its gate and drain
joined on Metal1, the replica's PMOS sits in the load row beside the nbias mirror, and the two 25 um
MIMs and their rppd lie under the sources. The old clk_n and clk_p tracks now carry gtn and gtp, so
the clock reaches the tails only through the new MIMs. Each phase enters its tail track at the MIM's
end rather than halfway between its two tails. The cell grows from 90.6 by 36.5 um to 90.6 by
75.1 um. `doc/div4_layout.png` still shows the previous drawing.

## Results

Figures from `signoff sim signoff/trock.toml div4 --corner CORNER` on the extracted divide-by-4 with
k = 2.5 (the schematic div4_ctrl and the DAC unchanged). The free-running frequencies are those of
clk4 with vctrl at mid-rail.

| Corner | Trimmed at (C) | Divided at (C) | Code | Free-running where trimmed (GHz) | Free-running where divided (GHz) | Lower edge (GHz) | Upper edge (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 27 | 17 | 1.553 | 1.553 | 2.8 | 8.1 |
| tt | -40 | 125 | 15 | 1.559 | 1.422 | 3.1 | 7.6 |
| tt | 125 | -40 | 21 | 1.557 | 1.709 | 2.7 | 8.7 |
| ss_hot | 125 | 125 | 17 | 1.554 | 1.554 | 3.0 | 7.4 |
| ss_hot | -40 | 125 | 12 | 1.558 | 1.434 | 2.9 | 7.1 |
| ff_cold | -40 | -40 | 19 | 1.554 | 1.554 | 2.7 | 8.8 |
| ff_cold | 125 | -40 | 23 | 1.554 | 1.648 | 2.8 | 9.2 |

| Corner | fmin_ghz | fmax_ghz | fmin_cross_ghz | fmax_cross_ghz | CPU (s) |
|---|---|---|---|---|---|
| tt | 2.8 | 8.1 | 3.1 | 7.6 | 683 |
| ss_hot | 3.0 | 7.4 | 2.9 | 7.1 | 583 |
| ff_cold | 2.7 | 8.8 | 2.8 | 9.2 | 653 |

Every row of the bench is met at every corner, the rows `div4_fmin_cross` and `div4_fmax_cross`
included. Before the change the cross rows at ss_hot had no range at all (100 and 0 GHz), since the
trim at -40 C found no running code. At a held code the ring now drifts 8.0 % between -40 and 125 C at
ss (code 12), where it drifted 19 % before (code 9, `doc/notes/div4-temperature.md`), because the
tail current follows Idc instead of the threshold. The part at ff calibrated at 125 C now finds a
running code (23). With the own code the upper edge at ss_hot rose from 6.9 GHz in the last sign-off
run to 7.4 GHz. The lower edges rose from below 1.8 GHz to 2.7 to 3.1 GHz, still far below the
5.8 GHz row. The bench now takes up to 683 CPU seconds, so its `minutes` is 30.

The chain bench (`signoff sim signoff/trock.toml chain --corner CORNER`, extracted divide-by-4 with the
bias block, oscillator, c2c and div8 as schematics) starts every code from the operating point with a
10 mV kick. Every code now runs at every corner, where codes 30 and 31 did not start at ss_hot before.

| Corner | Codes running | Codes counted | clk4 (GHz) | Ring swing (mV) | miscounted | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 32 | 32 | 1.19 to 2.05 | 666 to 753 | 0 | 702 |
| ss_hot | 32 | 31 | 1.33 to 2.17 | 547 to 620 | 1 | 566 |
| ff_cold | 32 | 32 | 1.15 to 1.99 | 868 to 998 | 0 | 727 |

The one miss is code 29 at ss_hot, which the bench reads as 7 clk4 and 7 ring edges in its window of
one fb period. A rerun of that code in a copy of the bench's deck, 21 ns long, gave 8 clk4 and 8 ring
rising edges in each of the four whole fb periods between rising fb edges. Only the interval from the
first falling fb edge (2.60 ns) to the next (5.99 ns) held 7, so fb is not yet regular in its first
period after the ring starts, while clk4 and the ring already are. The bench opens its window on the
first fb edge of either sense after the ring reaches its swing, which at this code is that falling
edge. The division is correct, and the bench's window needs to skip fb's first period. The bench
now takes up to 727 CPU seconds, more than its `minutes` (24) divided by 2.5.

`signoff run signoff/div4.toml -j 2` passes (`SIGNOFF PASS`): DRC, LVS, the planted open gate caught by
LVS, and the row `div4_layout_fmax` on the extracted block at 8.1, 7.4 and 8.8 GHz (tt, ss_hot,
ff_cold). Its bench gives the same codes and edges as the div4 bench above, and 7.6, 7.1 and 9.2 GHz
with the other end's code. The whole run took 1430 CPU seconds, DRC included.

The tank now drives the tail gates through the new MIMs, so the oscillator bench was run again
(`signoff sim signoff/trock.toml vco --corner CORNER`, loaded by the extracted divide-by-4). It barely
moved against the last sign-off run.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Smallest swing (V a side) | CPU (s) |
|---|---|---|---|---|---|
| ss_hot | 5.892 (5.905) | 6.953 (6.981) | 55.1 (55.2) | 0.297 (0.292) | 586 |
| ff_cold | 5.678 (5.683) | 6.473 (6.481) | 65.4 (65.2) | 0.606 (0.604) | 690 |

## What was not run

The oscillator bench at tt, the model, pump, output and loop benches, the crossings and a mismatch run
were not run with the new divider. The attempts were judged on the schematic in free-running decks,
and the start from 0 V and from the forced latched state existed only there until the div4 bench
took them up (`doc/notes/div4-start.md`).
In the chain bench, whose reference current comes from the bias block, 1.528 to 1.592 GHz now lies
between codes 11 and 14 at tt, 13 and 16 at ff_cold and 5 and 9 at ss_hot. The planted dropped DAC leg
(codes 16 to 31 lost) then no longer puts the target out of reach at ff_cold, so it may not end in
CAL_FAIL anywhere. The model bench would show it.

## In the loop's model

The CI run of 85a61b1 met every div4 row at every corner, the chain bench counted all 32 codes at
every corner, and the loop bench locked at every corner (settling run 26.9, 45.5 and 10.7 ps). The
model bench's own cold starts locked at every corner. The cross-temperature bench (`model_xtemp`)
found 5 failures at ss_hot and 3 at ff_cold, where the earlier divider had none. Its free-running
sweep takes the bias block's own current, and at ss, 1.14 V and -40 C code 31 free-runs at only
1.506 GHz, below the 1.528 to 1.592 GHz targets, so 5 of the 9 references find no code cold. At ff,
1.26 V and 125 C the ring is too fast even at code 1 and 3 references find no code hot. The div4
bench trims with an ideal 10 uA reference and so does not show this. With the tail current now
following Idc, the ring's drift between the temperature extremes is set by the bias block's
current, and the DAC's 32 codes of 1.25 uA do not span it. A wider DAC step, a sixth bit, or a
reference current that tracks the ring's drift is needed; none has been tried yet.
