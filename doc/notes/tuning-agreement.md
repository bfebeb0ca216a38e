# Tuning agreement between the oscillator, model and loop benches

The oscillator bench (`benches/vco.sp`), the model bench's tuning runs (`settle_oscillator` in
`benches/modelbench.py`) and the loop bench's settled chain runs all tune the same circuit: the
oscillator with its coil, the divide-by-4 at code 16 with its control and converter, the filter on
vctrl and the analog top's wire loads, with vctrl set through 1 kohm. `benches/tuning_agreement.py`
reads the three at one corner and prints, in mV of vctrl, how far the model's table lies from the
other two. We want every difference at tt within 5 mV.

## What was wrong

In the clean-clone CI run of ac93350 the model read 1.0 to 1.8 MHz below the oscillator bench at both
ends of the window in bands 2 to 10, that is -2.6 to -3.5 mV at 0.3 V and -4.7 to -5.95 mV at 0.9 V.
We compared the two benches' decks line by line and reran band 8 at 0.9 V by hand from the CI run's
netlist (ngspice, one thread, schematic with the divide-by-4 extracted, tt). Three differences make
up the offset, to within the 0.2 MHz that the oscillator bench's own settling leaves.

| Difference | Effect on the model at band 8, 0.9 V |
|---|---|
| Time step 3.2 ps in the model and loop benches, 3 ps in the oscillator bench | -0.96 MHz (-154 ppm) |
| Band code and enable through 1 kohm in the oscillator bench only | -0.13 MHz |
| Model runs accepted with the high varactor gates 6 to 8 mV above vdd, and vctrl's mean 3.7 mV above its setting | -0.84 MHz |

The time step matters because ngspice's trapezoidal rule reads an LC tank slow by about
(2 pi f h)^2/12. Band 8 at 0.9 V read 6.23531, 6.23383, 6.22895 and 6.22792 GHz at steps of 0.8, 1.6,
3.0 and 3.2 ps, which puts the converged value at 6.2358 GHz and the 3.2 ps reading 0.13 % below it.
Two benches on different steps therefore disagree by about 160 ppm before anything else.

The model's start left two slow errors that the oscillator bench removes. Its tuning runs accepted
coupled nodes up to 10 mV off their bias, and at 27 C the first run of every point landed 7.5 to 8.7
mV off, so none was repeated. A high gate 7 mV above vdd acts on its group like vctrl 7 mV lower.
The model also never corrected vctrl. The swing lifts vctrl by about 25 mV as it grows, and the
bench's 1 kohm takes about a nanosecond to pull it back, so over the window vctrl averaged 3.7 mV
above the setting that the table records. At the window's ends the two errors largely cancel,
which left the 0.84 MHz above. At mid-rail the gates had settled in the seed runs and only the lift
was left, so the model read band 8 at 0.6 V 2.1 MHz (about 4 mV) high. That is why the model sat 3.5 mV above the loop's
settled point at 0.5635 V but below the oscillator bench at the window's ends.

As a check, a 30 ns continuation of the model's deck with the gates on their bias settled at
6.22751 GHz with vctrl's mean at 0.8996 V (3.2 ps), and one point of the oscillator bench gave
6.22894 GHz at 0.9006 V (3 ps), the same within 0.2 MHz once the step is allowed for.

## Fix

- The oscillator bench steps at 3.2 ps, as the loop and model benches do, and drives the band code
  and the enable straight from their sources, as the loop's chain runs and the model bench do.
- The model bench starts vctrl below its setting and moves that drop by four times the lift of
  vctrl's mean after each run. Within a run the mean follows only 0.1 to 0.26 of a change of the
  start, more at the low end of the window, and a gain of 8 oscillated at 0.3 V. The drop is carried
  from point to point with the other starting values.
- A model tuning run is repeated until the coupled nodes and the low bias are within 5 mV of their
  condition, vctrl within 1.7 mV and the tails within 10 mV, the oscillator bench's own limits.
  A point may take six runs.

The oscillator bench now reads 125 to 189 ppm lower than before at every point (the step and the
drive), and the model's table moved by +0.6 MHz at 0.9 V, +0.6 MHz at 0.3 V and -2.1 MHz at mid-rail
in band 8.

## Results

`signoff sim -j 1 signoff/trock.toml vco --corner tt` and `signoff sim -j 2 signoff/trock.toml model
--corner tt` on this tree (schematic, divide-by-4 extracted), read by `tuning_agreement.py` together
with the loop bench's log of the CI run of ac93350, which was not run again.

| Bench | Points | Before (mV) | After (mV) |
|---|---|---|---|
| Oscillator, 0.3 V | bands 2 to 10 | -2.6 to -3.5 | +0.2 to +1.3 |
| Oscillator, 0.9 V | bands 2 to 10 | -4.7 to -5.95 | +0.1 to -0.5 |
| Loop, preset (0.5635 V) | band 6 | +3.5 | -0.7 |
| Loop, first guess (0.5858 V) | band 6 | -0.8 | -4.9 |

The loop's point at its first guess now misses by almost the whole 5 mV. Before, the model's lift at
mid-rail happened to cover it. A hand rerun of the loop's preset and first-guess chain runs from the
same netlist gave the CI run's figures to 0.01 MHz, and showed that the loop's own chain has not
settled. Its start puts each varactor gate at the preset's mean plus or minus the 25 mV kick, and
after 20 ns at the first guess gate_high_n averaged 9 mV below bias_high and was still rising, while
the frequency fell by 1.0 and then 0.7 MHz from one 6 ns window to the next. The model bench's own
settled runs at the loop's two vctrl values (band 6, 6.22698 GHz at 0.5635 V and 6.23967 GHz at
0.5858 V) lie 1.3 and 3.0 MHz below the loop, and 0.9 and 0.3 MHz below the table's straight line
between 0.45 and 0.6 V. The loop bench was left as it is, so its second point stays the largest
difference.

The oscillator rows moved by 0.02 % or less (fmin 5.5957 to 5.5948 GHz, fmax 6.8569 to 6.8559 GHz,
overlap between the trips 51.32 to 51.35 %). The model bench took 31.0 CPU minutes against 33.8 in
the CI run. Its figures at tt moved as follows.

| Figure | CI run of ac93350 | This tree |
|---|---|---|
| jitter_ps | 0.3801 | 0.3804 |
| lock_time_us | 7.8892 | 7.8783 |
| crossover_min_mhz | 3.565 | 3.497 |
| crossover_max_mhz | 4.352 | 4.350 |
| phase_margin_deg | 55.85 | 55.86 |
| edge_margin_mv | 105.2 | 104.3 |
| gain_spread | 1.255 | 1.282 |

The lowest crossover fell because the mid-rail points came down by about 2 MHz, which flattens every
band between 0.6 and 0.75 V (band 9 at 0.744 V, 447 against 456 MHz/V).

Every bench still reads the tank about 0.13 % slow against a converged step. The frequency rows have
at least 1.5 % of margin, so we left the step where the loop bench has it.
