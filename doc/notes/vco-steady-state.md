# Oscillator bench: tuning at steady state

The oscillator bench (`benches/vco.sp`) runs the oscillator with its coil and the divide-by-4 with
its control unit at code 16 as the load. It measures each of the sixteen bands at vdd/4, at the
window comparators' two trips and at 3vdd/4, writes every point to `tuning.txt` in its run folder,
and `benches/vco_tuning.py` turns that table into the coverage, overlap and gain figures.

## What was still moving

The first version of the bench kicked the tank from its DC operating point and timed eight periods
between 1.4 and 3.2 ns later. Two parts of the circuit had not settled by then.

- The divide-by-4 starts balanced. Its ring sat still for about 4 ns before it began to divide, and
  until then the tank ran 0.2 % slow, because a still divider loads the tank differently.
- The varactor gates are AC coupled (0.73 pF to the tank, 20 kohm to their bias) and keep the charge
  that they had with the tank still. The low gates and their common bias node `bias_low` settle
  together with a time constant of about 40 ns.

A 90 ns scratch run of the same circuit at tt (band 0, vctrl = vdd/2, started from DC as before,
schematic) shows both. The frequency was 6.557 GHz at 1.3 ns, 6.579 GHz at 4.7 ns, 6.591 GHz at
46 ns and 6.593 GHz at 89 ns.

## Starting from the running state

Every point now starts from the state in which the oscillator runs, and a short transient checks
that state. The starting values are node voltages given by `.ic`.

| Node | Start | Condition at steady state |
|---|---|---|
| tank_p, tank_n | running common mode plus and minus half a step | common mode equals its own mean |
| top, tail, vbiasp | running mean | equal to their own mean |
| vctrl | below its source by the lift that the oscillation gives it | mean equals the source (no DC current in the bench's 1 kohm) |
| four varactor gates | running mean | mean equals the level of their bias node (no DC current in 20 kohm) |
| bias_low | running mean | mean equals its DC level moved by its slope against `top` times the change of top's mean |
| bias_high | DC level | stays at vdd |
| divider load gates ga, gb | running mean | mean equals the mean of vbiasp |
| divider latches l1 and l3 | 0.2 V apart, in opposite senses | the ring divides from the first cycle |

The low group's bias node hangs on `top` through a diode, so it does not follow it in proportion.
The bench takes its slope against `top` from a second operating point 10 mV up in supply. The high
group's bias node sits at vdd (`doc/notes/vco-gain.md`).

The differential step across the coil makes the operating point drive a current through the coil's
series resistance, so the tank starts at a zero crossing with about the energy of its final swing
and no build-up is needed. After each run the step is scaled by the ratio of the steady peak to the
first one.

Each run lasts 2.2 ns, and the means are taken over whole periods after 0.8 ns. Every slow node is
then moved by 1.3 times its error (the mean follows only 0.6 to 0.8 of a change of its start value
within a run), vctrl by 2.5 times its error (it relaxes through the bench's 1 kohm within the run),
and each fast node is set to its mean. The run is repeated until every slow node is within 5 mV of
its condition, vctrl within 1.7 mV and every fast node within 10 mV. A point that needs more than six
runs, or swings less than 50 mV a side twice, fails the bench. The first point of a corner starts
from the DC operating point and needs four or five runs. Every later point starts from the offsets of
its neighbour, extrapolated along the band, and needs one to three. At tt the carried state of band 5
at vdd/2 gave no oscillation at all, so a point that does not oscillate restarts once from the
operating point before it counts as a failure.

We checked the method at tt by continuing the converged state of band 0 at vdd/4 for 40 ns (a
scratch deck with the bench's own circuit and loop, schematic). The frequency stayed between 6.46196
and 6.46206 GHz, and the bench's own reading of that point was 6.46224 GHz, 0.003 % above. A first
version that took vctrl's own mean as its steady value read 0.05 % high, because the oscillation
lifts vctrl by about 8 mV as it starts and the bench's 1 kohm takes a few nanoseconds to pull it
back.

## Results

Figures from `signoff sim signoff/trock.toml vco --corner CORNER` on the schematic, with the coil's
loss following temperature (`doc/notes/coil-temperature.md`) and the stronger tail of
`doc/notes/vco-swing-hot.md`.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Mid-window gain, band 7 to band 0 (MHz/V) | Smallest swing (V a side) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 5.862 | 6.826 | 59.7 | 405 to 540 | 0.482 | 220 |
| ss_hot | 5.928 | 7.040 | 55.9 | 439 to 591 | 0.258 | 168 |
| ff_cold | 5.747 | 6.577 | 65.1 | 404 to 519 | 0.595 | 229 |

`doc/tuning_curves.png` shows the curves of these three runs, drawn by `benches/plot_tuning.py`.
With the first tail the bands read about 0.5 % higher than the bench's first version gave (5.789 to
6.686 GHz at tt), which is the divider's load and the varactor gates together.

The mid-window gain is the slope between 3vdd/8 and 5vdd/8. With the first tail the ss_hot curves bent, and between
vdd/2 and 5vdd/8 the local slope reached 740 to 810 MHz/V, so the loop saw more gain there than the
printed figure.

With the coil's Q at 7.3 and the first tail, the swing at ss_hot fell to 0.092 V a side in band 7 at
vdd/4. The stronger tail lifts it to 0.258 V, and the divide-by-4 bench drives its input at 0.25 V a
side to stay at or below the smallest swing.
