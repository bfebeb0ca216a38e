# div4: start from the latched state and from 0 V

On one shared tail source the ring had a second stable state at ff_cold, with both outputs of
latches 1 and 3 low and both outputs of latches 2 and 4 at vdd (`doc/notes/chain-ring-start.md`).
One tail source a clock phase removed it (`doc/notes/div4-cross-temperature.md`), but only scratch
runs of the schematic showed that. The div4 bench now starts the extracted ring from that state and
from 0 V at every corner, and the row `div4_start` reads the later of the two starts.

## The check

Both starts run free with the oscillator off, vctrl at mid-rail, the corner's own temperature and
code 16. Code 16 is the reset value of ibias, so it is the code at which the part comes up from rest
and the first code that the calibration counts.

| Start | How |
|---|---|
| Latched state | Both outputs of latches 1 and 3 are held at 0.2 V and both outputs of latches 2 and 4 at vdd through 10 ohm while ngspice finds the operating point. The hold is let go over the first 10 ps. |
| From 0 V | The operating point has every supply, the DAC bits, vctrl and the oscillator's hold level at 0 V, and all of them ramp to their levels in 1 ns. |

The deck does this with two parameters (`latched` and `rest`), so the other runs of the bench are
unchanged. The ramps of the other runs end at 1 s and put no breakpoint into any of them.

The ring counts as started at the first of eight full-swing cycles in a row. A full-swing cycle is a
fall of the ring (q_p minus q_n) below -0.125 V and then a rise above +0.125 V, so it swings at
least 0.25 V, the level at which the chain bench calls a ring running. Eight cycles are one fb
period. Every half of a cycle and every cycle must come within twice the period that the calibration
measured at code 16 at the same corner. We allow twice the period because the ring runs slow while
its bias settles after the ramp. At tt its first cycles from 0 V take 1.55 calibrated periods, and
at ss_hot_bcs it swings from 22 ns on but comes within twice its period only at 35 ns. A burst of a
few cycles before a stall does not count. The run pauses every 2 ns to look for the start and stops
once it has found one, so a corner costs 20 to 25 CPU seconds. A ring that has not started runs on
to 100 ns and reads 100 ns.

The row's bound is 80 ns. The logic counts a code only after 8 clk_half cycles at the pins, which
are 80.4 ns with a 199 MHz reference, so a ring that starts within 80 ns is running before the first
count at code 16.

`tests/test_deck_dividers.py` runs the same measurement files on a stand-in ring whose two starts
have known delays. It checks the start times to 0.02 ns in both orders, the early end of the run, a
ring that is held still, swings too little, runs at 2.5 calibrated periods a cycle or has no
calibrated frequency, a burst of eight and nine cycles, and a deck without q_n.

## Results

`signoff sim -j 1 signoff/trock.toml div4 --corner CORNER` on the tree of 3eb0889, extracted
divide-by-4 with the schematic bias block, div4_ctrl, c2c and div8.

| Corner | Code 16 free-running (GHz) | From the latched state (ns) | From 0 V (ns) | `div4_start` |
|---|---|---|---|---|
| tt | 1.579 | 0.97 | 34.51 | met |
| ss_hot | 1.434 | 1.13 | 41.78 | met |
| ff_cold | 1.738 | 1.39 | 30.54 | met |
| ss_hot_bcs | 1.705 | 1.02 | 34.90 | met |
| ff_cold_wcs | 1.456 | 1.56 | 42.41 | met |

The other figures of the bench are the same as before the change at every corner, and so are the
calibrated codes and every edge of the range search.

The start check alone, the same deck with the calibration left out, took 19.2 to 24.8 CPU seconds a
corner (21.7 at tt, 24.8 at ss_hot, 19.2 at ff_cold, 22.3 at ss_hot_bcs and 24.6 at ff_cold_wcs),
about 4 % of the bench. The whole bench took these CPU seconds on a host shared with a CI run, where
the load moved the totals by more than the check adds.

| Corner | Before, ac93350 (s) | After, 3eb0889 (s) |
|---|---|---|
| tt | 714.6 | 911.6 |
| ss_hot | 448.1 | 414.0 |
| ff_cold | 516.4 | 506.4 |
| ss_hot_bcs | 522.3 | 427.7 |
| ff_cold_wcs | 588.2 | 469.8 |

The same commit saves 29 to 62 CPU seconds a corner in the pfd_cp bench
(`doc/notes/pfd-cp-cold-operating-point.md`), more than the start check costs.

From the latched state the ring runs within 1.6 ns. From 0 V it takes 30 to 43 ns, and it does not
start directly. The supply ramp lifts the clock inputs to vdd/2 in 1 ns, and the 0.94 pF coupling
capacitors carry that step onto the tail gates, which then discharge through 20 kohm towards the
replica's level. The tail gates start 50 to 130 mV above the level they settle to, so the tails
carry more than their 2.5 Idc until they have settled. In scratch copies of the deck with the
waveforms written, the ring at tt, ss_hot, ff_cold and ff_cold_wcs runs a cycle or two between 11
and 26 ns and then sits for 15 to 29 ns with both outputs of latches 2 and 4 low and both of latches
1 and 3 high, the mirror of the old latched state. At ss_hot_bcs it runs on from 22 ns, slowly at
first. The ring leaves the stalled state by itself as the tail gates settle, because each clock
phase now has a source of its own. A slower supply ramp leaves less on the tail gates, but none was
simulated.

## The old ring in the same check

A scratch copy of the extracted netlist had the two tail sources joined into one of 128 um, the
replica's source halved to match, and the replica's hold PMOS at 3 um, which is the tail bias that
latched in `doc/notes/div4-cross-temperature.md`. At ff_cold the check read 100 ns from both starts,
at code 16 and at code 3. The forced state stayed with latches 1 and 3 at 0.27 V and latches 2 and 4
at vdd, and the start from 0 V ended in the same state after a short burst near 10 ns. From the
operating point with the bench's kick the same copy ran at code 3 (0.78 ns a cycle), so the row
catches the latched state that the kicked starts of the other benches miss.
