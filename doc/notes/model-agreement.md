# Model agreement on the phase step

The `loop` bench compares the model's response to a 150 ps phase step with that of the transistor
run, both started in lock, cycle by cycle over ten reference cycles. The row allows at most 20 % of
the step. The sign-off run of e8b239c gave 24.8 % at tt, 30.6 % at ss_hot and 32.6 % at ff_cold
(schematic). Each change below was run with `signoff sim signoff/trock.toml loop --corner CORNER`.

| Change | tt | ss_hot | ff_cold |
|---|---|---|---|
| none (sign-off run of e8b239c) | 24.8 % | 30.6 % | 32.6 % |
| 1. pump kept biased while disabled | 4.1 % | 12.5 % | 29.1 % |
| 2. transistor run started from a chain settled at the lock voltage, vctrl lowered by the charge that the varactors push onto it | 12.4 % | | 27.4 % |
| 3. short tuning runs 25 mV either side of a first guess of the lock voltage, in place of three of the five runs across the window | 9.1 % | 1.9 % | 18.6 % |
| 4. as 3 with one more short run 75 mV above the guess | 10.7 % | 2.6 % | 21.6 % |
| 5. the settled chain stepped through the points in one run, in place of short runs from a kicked tank | 5.2 % | 9.5 % | 11.0 % |

The last row is the bench as committed. In it the model falls 7 to 14 ps behind the transistors by
cycle 10 at every corner, and the lock voltages that the tuning points give (0.5655, 0.5579 and
0.7837 V) lie within 6 mV of the mean vctrl at the end of the whole transistor loop
(`doc/notes/loop-full.md`).

## Pump enable

The transistor run held its error for two cycles before falling with the model's slope. The pump's
first edge after its enable met an unsettled pump and pulled vctrl down 37 mV
(`doc/notes/cp-enable-settling.md`). With the pump kept biased the first two rows moved close to the
model, but ff_cold still fell at two thirds of the model's rate.

## Start at the lock point

The transistor run started at the lock voltage with the varactor gates, the divider's bias and the
converter where the chain had settled at the preset, 40 to 50 mV away. Its frequency then drifted
down by about 1,000 ppm over the run at ff_cold while vctrl rose. Also, the mean of vctrl stood
20 mV (tt) to 53 mV (ff_cold) above the start for the first 10 ns, because the varactors push charge
onto vctrl while the kicked swing grows, and the filter's resistor passes it on only with about
13 ns. The bench now settles the chain at the lock point and starts vctrl low by that charge over
vctrl's own capacitance (21 fC at tt, 42 fC at ff_cold, from the current in the chain's 1 kohm
vctrl resistor over the first 4 ns). The first cycle then starts within 200 ppm of the reference at
ff_cold, but the agreement hardly moved.

## Gain near the lock point

A 30 mV step of vctrl in the chain settled at ff_cold (0.760 to 0.788 V, a scratch copy of the bench's
settled chain) moved the oscillator by 6.0 MHz, 214 MHz/V, where the five tuning points across the
window gave 403 MHz/V for the segment from 0.630 to 0.788 V. The varactors' two C-V steps make the
gain change by nearly a factor of 2 inside one such segment, and the model took the segment's
average. The transistor run's own frequency against its mean vctrl gave 218 MHz/V over the step.

Short runs near the lock point (rows 3 and 4) helped less than expected, because a 5 ns run from a
kicked tank read 343 and 298 MHz/V near the lock point at ff_cold, where the stepped chain reads 214 to
241 MHz/V. The bench now settles the chain at a first guess of the lock voltage and then steps vctrl's
setting in the same run to 25 mV below and 25 and 75 mV above the guess (the phase step raises vctrl
by about 50 mV), and to the window's two ends for the settling run's stand-in, reading each step over
the last 3 ns of its 6 ns. This also costs less CPU time than the five short runs did (11 to 13
minutes a corner for the whole bench).
