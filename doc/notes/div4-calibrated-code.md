# Divide-by-4 bench: the code the part calibrates to

The divide-by-4's rows (`div4_fmin`, `div4_fmax`, `div4_fmin_cross` and `div4_fmax_cross`) are judged
with Ibias at the code that the calibration picks. The part picks it by counting fb against the
reference in windows of 32 clk_half cycles, with a five-bit search and a check of the other code of
the pair that straddles a count of 64 (`doc/logic.md`). The divider then drives the converter, whose
clk4 drives the divide-by-8 and the output gate.

## Cause

The `div4` bench loaded q_p and q_n with 15 fF, started the free-running ring from an `.ic` imbalance
on the first latch, and trimmed to the code whose ring, read over an 11 ns run, lay nearest 1.56 GHz.
At tt it found code 20, where the `chain` bench, which kicks the ring and counts fb through c2c and
div8, puts 1.56 GHz between codes 15 and 16.

The load was not the cause. Scratch decks (not kept) at tt (extracted div4, the other blocks from their
schematics, code 16, vctrl at 0.6 V) read the ring's frequency as follows:

| Start | Load on q_p and q_n | Run | Frequency (GHz) |
|---|---|---|---|
| 10 mV kick | c2c, div8, 20 fF on clk4 | chain bench's window, 16 ns | 1.583 |
| 10 mV kick | 15 fF | old trim window, 11 ns | 1.583 |
| `.ic` imbalance | 15 fF | old trim window, 11 ns | 1.473 |
| `.ic` imbalance | c2c, div8, 20 fF on clk4 | 16 ns | 1.480 |
| 10 mV kick | c2c, div8, 20 fF on clk4 | ring period at 55 ns | 1.551 |
| `.ic` imbalance | c2c, div8, 20 fF on clk4 | ring period at 58 ns | 1.547 |

The `.ic` values move the operating point of the converter's slow nodes, and a short run then reads
the ring 7 % slow, about four codes at 25 MHz a code. Driving the divider's input from the held-off
oscillator instead of the bench's 100 Ω source gave the same 1.480 GHz. A further code came from
taking the nearest frequency rather than the logic's count: the chain's table at tt reads 63 counts
at code 15 and 64 at code 16, so the logic keeps 16.

## Fix

Both divider benches (`benches/div4.sp` and `benches/div4_layout.sp`) now load the divider with c2c
and div8 from the cell library, with the wire and input loads of the chain bench on clk4, fb and fb2.
The output gate stands as 20 fF on clk4, as in the chain bench. The gate itself made every run 37 %
slower (a driven run at 8 GHz took 22.8 s of CPU with it and 16.6 s with the capacitor, against 11.7 s
for the old deck), and its two clk4 inverters reach the divider only through the converter's output
stage.

The ring starts from the chain bench's kick. The code comes from the logic's search on the fb count,
floor(8 clk4/reference) with clk4 read from one fb period by the chain bench's measurement
(`benches/measure/chain.ngspice`), so both benches read the same ring in the same way. A run lasts
17 clk4 periods at 1.2 GHz after 3 ns. A code already counted at a temperature is not run again,
so a search costs five runs, or six when every code counts fast. The edges at vdd/4 and 3vdd/4 of the
first run now start from the mid-rail edges in fine steps, which saves about seven driven runs at tt.

## Codes and rows

The chain's code is the logic's search applied to the chain bench's mid-rail table at the corner's
temperature. At the other temperature extreme the chain runs only the codes of its span search, and
the table is filled between them by straight lines, which changes no code next to the target. Every
run is `signoff sim` on the working tree, the divide-by-4 from its extracted layout and every other
block from its schematic. The chain runs are of `signoff/trock.toml`, and for ss_hot_bcs and
ff_cold_wcs of `benches/crossings.toml` at ss_bcs and ff_wcs, which are the same process, supply,
temperature and passives. The `div4` runs are of `signoff/trock.toml` with the decks as they stand.

| Corner | Chain code | `div4` code | fmin_ghz | fmax_ghz | fmin_cross_ghz | fmax_cross_ghz |
|---|---|---|---|---|---|---|
| tt | 16, 15 at -40 °C, 17 at 125 °C | 16, 15 at -40 °C, 17 at 125 °C | 2.7 | 8.1 | 3.1 | 7.8 |
| ss_hot | 22, 22 at -40 °C | 22, 22 at -40 °C | 2.8 | 7.3 | 2.8 | 7.3 |
| ff_cold | 10, 9 at 125 °C | 10, 10 at 125 °C | 2.5 | 8.9 | 2.5 | 8.9 |
| ss_hot_bcs | 11, 11 at -40 °C | 11, 11 at -40 °C | 2.9 | 7.3 | 2.9 | 7.3 |
| ff_cold_wcs | 20, 20 at 125 °C | 21, 20 at 125 °C | 2.5 | 8.9 | 2.4 | 8.8 |

The first code is the corner's own, the others those calibrated at the other temperature extreme
(at tt both runs, divided at the other end). A first round with the whole output gate on clk4 and the
old edge starts gave the same codes and rows at every corner. Where the two differ, the chain's code
counts 64 by a hair and the bench reads it a little slower: code 20 at ff_cold_wcs runs 0.7 % slower
than the chain's and counts 63, and code 9 at ff_cold and 125 °C runs 0.2 % slower and counts 63.
The bench's divider input is the 100 Ω source, the chain's the held-off oscillator. The old deck at
tt, run from the committed tree (2dab160), gave codes 20 and 19 and rows of 2.6, 8.2, 3.1 and
8.0 GHz.

`signoff sim signoff/div4.toml div4 --corner tt` on the drawn block gives code 16, clk4 at
1.5791 GHz and `fmax_ghz` 8.1, against code 20 and 8.2 from the committed tree.

## Run time

CPU time of the ngspice run at tt, sampled every 5 s, on this 8-core machine with a load of 3 to 7:

| Bench | Committed tree | Now |
|---|---|---|
| `div4` of `signoff/trock.toml` | 454 s, 60 runs | 635 s, 50 runs |
| `div4` of `signoff/div4.toml` | 153 s | 159 s |

The drawn block's bench holds its time. The `div4` bench takes about 40 % more, because c2c and div8
make each step 42 % dearer (the driven runs at 8 GHz above), while the runs themselves fell by ten.
Scaled from the 15 minutes that CI gave it at tt, that is about 21 of its 30 minutes, an estimate that
was not run in CI. The choices left are a shorter settling time before the division windows (3 ns,
about a third of every driven run) or fewer control voltages in the runs at the corner's own
temperature, and both change what the rows judge.

## Open

A short run reads the ring before the converter has settled. Code 16 at tt runs at 1.583 GHz over the
count window and at 1.551 GHz after 55 ns, so the part, which waits eight clk_half cycles before it
counts, settles about one code above both benches. A settled count needs about 45 ns a code, which
would add about 40 % to the bench at tt, so it was not made.
