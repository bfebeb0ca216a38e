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
| preset | band search and gain at mid-rail, Ibias search on the free-running divider, pump current, load on vctrl, filter | 3.1 | 2.9 | 3.2 |
| settled chain | oscillator, divide-by-4, converter and divide-by-8 at the preset vctrl, 20 ns and then 12 ns | 1.0 | 0.9 | 1.0 |
| tuning | the chain settled for 20 ns at a first guess of the lock voltage, then stepped through five vctrl settings of 6 ns each | 1.1 | 1.0 | 1.2 |
| settling run | oscillator and dividers as fitted stand-ins, every other block transistors, 100 reference cycles from the preset with a 150 ps step | 1.8 | 1.6 | 1.8 |
| transistor run | every block transistors, 11 reference cycles from the chain settled near the lock vctrl, with a 150 ps step | 5.2 | 4.6 | 5.5 |
| model | force level, window thresholds, detector reset, then the model's phase step in Icarus | 0.1 | 0.1 | 0.1 |
| total | | 12.3 | 11.0 | 12.7 |

The figures are CPU minutes of `python3 benches/pll.py loop` under `signoff sim` on the schematic,
read from the bench's own `cpu after` lines, in the runs of the last row of
`doc/notes/model-agreement.md`. The three corners ran side by side with up to eight other jobs.

The stand-ins (`benches/behavioural/vco.spice`, `div4.spice`, `c2c.spice`, `div8.spice`) take the
oscillator's tuning at the band in use from the six tuning points, linear between them as in the model
(a cubic missed a point by 0.2 % at ss_hot, where the two varactor groups bend the curve), the varactors' share of the
load on vctrl from a second .ac run, and the delays of the divide-by-4, the converter and the
divide-by-8 from the settled chain. The oscillator integrates its phase on a global node, and the
divider stand-ins place their edges from that phase, so no edge is sampled at a time step. The settling
run then takes a 50 ps maximum step. The converter stand-in holds clk4 low in that run, because fb comes
from the phase and the output gate, the only other block on clk4, bears on no figure of the run. With
clk4 running, the output gate's edges cost about twice the CPU time.

The runs shared the machine with other jobs, which made each step slower than the 2.8 s per
nanosecond measured before. The bench is near the 12 minutes planned for it, and most of it goes to the transistor
run, which needs about 90 ns of the whole deck (an 18.5 ns probe and the 11 cycles), and in the Ibias
search (five or more 25 ns runs of the free-running divider). The bench's `minutes` is 45, 2.5 times
the slowest corner. Its start is the settled chain's (`doc/notes/loop-settled-start.md`), so that the
11 cycles show the loop's response and not the oscillator's own settling.

## The whole transistor loop

`make loop-full` runs `python3 benches/pll.py loop-full` through `benches/loop_full.toml`, which holds
the same rows. It runs the preset and the settled chain, then the whole transistor deck from the preset
for 150 reference cycles (about 3.5 R·C1). `doc/notes/loop-full.md` has its results.
