# CPU time of the loop bench

The whole transistor loop holds 503 MOSFETs in the twelve blocks, with the coil, the rppd resistors
and the MIM capacitors. At the 3.2 ps step that the oscillator needs, ngspice spends about 2.8 CPU
seconds per nanosecond of loop, so the first bench (42 ns open loop and 360 ns closed) took 21 to 24
CPU minutes a corner on one machine and 44 at tt on another, and CI timed it out at 30 minutes. A
stand-in oscillator does not make a step much cheaper, since about 370 MOSFETs stay and each step costs
about 9 ms either way. What it buys is a longer step.

## Two runs in CI

The `loop` bench therefore runs the specification's two runs, after a preset and a few short block
runs:

| Part | What runs | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| preset | band search and gain at mid-rail, Ibias search on the free-running divider, pump current, load on vctrl | 4.0 | 3.7 | 3.9 |
| settled chain | oscillator, divide-by-4, converter and divide-by-8 at the preset vctrl, 20 ns and then 12 ns | 1.4 | 1.2 | 1.5 |
| tuning | five 5 ns runs across the control window from the settled start | 1.4 | 1.0 | 1.5 |
| settling run | oscillator and dividers as fitted stand-ins, every other block transistors, 100 reference cycles from the preset with a 150 ps step | 2.8 | 2.6 | 3.0 |
| transistor run | every block transistors, 11 reference cycles from the settled start at the lock vctrl with a 150 ps step | 7.0 | 6.8 | 7.8 |
| model | filter, force level, window thresholds, detector reset, then the model's phase step in Icarus | 0.2 | 0.2 | |
| total | | 16.6 | 15.4 | 16.0 |

The figures are CPU minutes of `python3 benches/pll.py loop` under `signoff sim` on the schematic,
read from the bench's own `cpu after` lines. The ff_cold parts come from a run in which the model's step
stopped on a divider range narrower than the loop's swing; the total is that of the rerun after the fix.

The stand-ins (`benches/behavioural/vco.spice`, `div4.spice`, `c2c.spice`, `div8.spice`) take the
oscillator's tuning at the band in use from the five tuning runs, linear between them as in the model
(a cubic missed a point by 0.2 % at ss_hot, where the two varactor groups bend the curve), the varactors' share of the
load on vctrl from a second .ac run, and the delays of the divide-by-4, the converter and the
divide-by-8 from the settled chain. The oscillator integrates its phase on a global node, and the
divider stand-ins place their edges from that phase, so no edge is sampled at a time step. The settling
run then takes a 50 ps maximum step. The converter stand-in holds clk4 low in that run, because fb comes
from the phase and the output gate, the only other block on clk4, bears on no figure of the run. With
clk4 running, the output gate's edges cost about twice the CPU time.

The runs shared the machine with other jobs, which made each step slower than the 2.8 s per
nanosecond measured before. The bench is over the 12 minutes planned for it, mostly in the transistor
run, which needs about 90 ns of the whole deck (an 18.5 ns probe and the 11 cycles), and in the Ibias
search (five or more 25 ns runs of the free-running divider). The bench's `minutes` is 45, 2.5 times
the slowest corner. Its start is the settled chain's (`doc/notes/loop-settled-start.md`), so that the
11 cycles show the loop's response and not the oscillator's own settling.

## The whole transistor loop

`make loop-full` runs `python3 benches/pll.py loop-full` through `benches/loop_full.toml`, which holds
the same rows. It runs the preset and the settled chain, then the whole transistor deck from the preset
for 150 reference cycles (about 3.5 R·C1). `doc/notes/loop-full.md` has its results.
