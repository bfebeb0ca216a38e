# Model: codes held from one temperature extreme to the other

The logic calibrates the Ibias code and the oscillator band once, at start-up, and keeps both for as
long as the loop stays locked. A part that locks at -40 °C and then warms to 125 °C (or the other
way) runs at the second temperature with the first temperature's codes. The loop must then still hold
lock with vctrl inside the control window (vdd/4 to 3 vdd/4), and the divide-by-4 must still divide at
the held Ibias code.

## Cross-temperature cases in the model bench

The bench `model_xtemp` (`python3 benches/pll.py model-xtemp`) measures the corner's parameters and
runs these cases, in the same process corner, passives and supply as the corner. Up to commit ec93e09
they ran inside the model bench after its cold starts and loss cases, and the runs in the results
below were made that way. They moved to a bench of their own so that a fault on the lock rows reruns
only the corner's own runs.

| Corner | Calibrated at | Locked at |
|---|---|---|
| ss_hot (1.14 V) | -40 °C | 125 °C |
| ff_cold (1.26 V) | 125 °C | -40 °C |
| tt (1.2 V) | -40 °C and 125 °C | 125 °C and -40 °C |

A run at another temperature uses a copy of the corner's header with its `.temp` line changed
(`Bench.at_temperature` in `benches/blocks.py`). Before anything else is read there, the coil's series
resistance is taken from a DC operating point at both temperatures and must follow its tc1 of
3.8e-3 within 1 % (3.920 ohm at 27 °C, 2.922 ohm at -40 °C and 5.380 ohm at 125 °C in every run
below). A header whose temperature did not take would fail there.

At the other temperature we measure only what the calibration sees. These are the band curves at
vdd/4, vdd/2 and 3 vdd/4 (the two points between are the corner's own curve moved by the measured
shift), the free-running table at mid-rail (the vdd/4 and 3 vdd/4 columns are scaled by the same
ratio), the window thresholds and the force level. The pump, filter, vctrl load, delays and the
driven range stay at the corner's temperature. At tt both extremes are measured, and each serves
once for the calibration and once for the lock.

Each case is one reference of the nine from 191 to 199 MHz. The model's cold start at the first
temperature gives the codes. The model is then started at the second temperature with the band and
Ibias codes held by the register overrides, so the logic counts the held code once, skips the band
search and never steps the band in ACQUIRE. It runs for 6 us. A case passes when:

- the calibration locked at the first temperature,
- lock is high at the end of the second run with the codes unchanged,
- fb stays within 100 ppm of the reference to the end,
- the locked vctrl (the C1 node) lies inside vdd/4 to 3 vdd/4, and
- the extracted divide-by-4 divides 32 times the reference at the second temperature, at the held
  code and the locked vctrl, driven at 0.25 V a side (the smallest oscillator swing that the vco_swing
  row allows).

The divider is simulated for two cases at each lock temperature, the one whose input quarter lies
farthest above the ring's free-running frequency at that code and the one farthest below it. The
other cases take the worse of the two. The bench prints `xtemp_failures` (failing cases) and
`xtemp_margin_mv` (smallest distance of a locked vctrl from the nearer edge of the window, negative
outside). Since the nine references are samples, it also prints, for both directions, the margin of a
lock that ACQUIRE accepted exactly on one of its thresholds, from the measured curves. That is the
worst that any reference can give.

Note that the model's own rule for a locked vctrl reads the comparator thresholds, not the control
window. A locked loop that drifts with temperature crosses them without leaving the window, so the
rule breaches of the cross-temperature runs are printed per case and are not added to
`rule_violations`.

## Lock point drift

The oscillator is slower when hot in every corner, so a lock taken cold moves up in vctrl as the part
warms, and one taken hot moves down as it cools. The table gives the band's frequency change at
mid-rail from -40 to 125 °C and the vctrl change that holds the cold frequency.

| Corner | Design | Frequency change | vctrl change | Run |
|---|---|---|---|---|
| tt | 552a50a | -59 to -70 MHz | +130 to +143 mV | `build/xtemp_model/tt` |
| ss | 552a50a | -64 to -70 MHz | +115 to +131 mV | `build/xtemp_model/ss_hot` |
| ff | 552a50a | -4 to -7 MHz | +8 to +16 mV | `build/xtemp_model/ff_cold` |
| tt | e3cff73 | -18 to -21 MHz | +34 to +50 mV | scratch run of the cross-temperature part |
| ss | e3cff73 | -75 to -100 MHz | +127 to +168 mV | `build/xtemp_model/ss_hot_previous_design` |
| ff | e3cff73 | -9 to -10 MHz | +18 to +24 mV | scratch run of the cross-temperature part |

All figures are from the model's parameter runs on the schematic with the extracted divide-by-4. The
oscillator of 552a50a (wider pair, no fixed capacitor) drifts about three times as much at tt as the
one before it.

## Window thresholds

ACQUIRE steps the band while vctrl lies outside the comparator thresholds. At 0.3 and 0.7 vdd they
left 0.05 vdd (57 to 63 mV) to the window's edge, which is less than the drift above. With the tt
curves of 552a50a a lock accepted at 0.7 vdd at -40 °C ends 37 mV outside the window at 125 °C, and
one accepted at 0.3 vdd at 125 °C ends 73 mV outside at -40 °C. At ss the cold-to-hot figure was -25 mV.

The ladder in `analog/vwin.spice` now has eight equal 25 kohm rppd segments with the taps at 3/8 and
5/8 of vdd. The total stays 200 kohm and the ladder current 6 uA. A DC sweep of the comparators gives
trip points of 0.3754 and 0.6238 vdd at tt, and within 0.001 vdd of those at ss_hot and ff_cold and at
both temperature extremes of each (scratch decks of `analog/vwin.spice` with the corners' headers).

| Thresholds | tt, cold to hot | tt, hot to cold | ss, cold to hot | ss, hot to cold |
|---|---|---|---|---|
| 0.3 and 0.7 vdd | -37 mV | -73 mV | -25 mV | -69 mV |
| 3/8 and 5/8 vdd | +30 mV | +8 mV | +28 mV | +3 mV |

These are the worst margins of a lock that sits exactly on a threshold, for the bands that a reference
from 191 to 199 MHz can use, from the 552a50a curves. The ss hot-to-cold direction is not one of the
bench's cases, since it locks at the slow-cold crossing. At ff the drift is small, and the same figure
is +118 mV from 125 to -40 °C with the new thresholds.

Narrower thresholds leave less of each band between them. Adjacent bands still overlap there by 23 to
36 % of a band at tt at both extremes, and by 10 to 23 % at ss for the bands that the references use
(4 to 7 at 125 °C, 5 to 7 at -40 °C). Bands 1 and 2 at -40 °C overlap by only 3 %, but they lie above
the locked range. Every frequency from 6.112 to 6.368 GHz has a band that locks it between the
thresholds at each of these temperatures. The model's cold starts
over the nine references locked at tt and ss_hot with the new thresholds (table below), some of them
after a band step in ACQUIRE.

Note that the remaining margins are small. The thresholds cannot absorb much more drift, because the
bands would then stop overlapping between them. A larger drift needs a smaller temperature
coefficient in the oscillator, or a logic that centres vctrl again while locked.

## Divide-by-4 at the held code

The divider's free-running frequency at a fixed code moves far more with temperature than the
oscillator. At tt with 552a50a, code 10 free-runs at 1.532 GHz at 125 °C and 1.048 GHz at -40 °C
(clk4, mid-rail), so the calibration picks codes 10 to 12 at 125 °C and 27 to 29 at -40 °C. Held at
the other extreme, the ring runs about 30 % too fast after a cold calibration and about 50 % too slow
after a hot one.

Driven at 0.25 V a side, the extracted divider follows a ring that is too fast (input quarter 0.68 to
0.70 of the ring's frequency at tt, 0.73 to 0.75 at ss_hot). At tt and -40 °C it stops following one
that is too slow. With code 11 and vctrl 0.339 V the ring free-runs at 1.057 GHz, and the divider fails
at 6.336 GHz (198 MHz, input quarter 1.50 times the ring), while it divides at 6.208 GHz with code 11
and vctrl 0.496 V (1.45 times the ring). The seven other hot-to-cold cases lie between these two and
are counted as failing, since the bench does not drive them.

To pass at tt, the extracted divider must divide at least up to 1.5 times its free-running frequency
at a code held from 125 °C, at -40 °C and 0.25 V a side, or the ring's frequency at a fixed code must move
much less with temperature than the present factor of 1.46 between 125 and -40 °C. The design of
e3cff73 failed the other way at ss: at -40 °C even code 31 free-ran at 1.480 GHz, below the
1.528 to 1.592 GHz that the calibration needs, so 195 to 199 MHz could not calibrate there.

## Results

The runs are `signoff sim signoff/trock.toml model --corner CORNER --out build/xtemp_model/CORNER`.
Every figure comes from the model with parameters from the schematic and the extracted divide-by-4.

| Corner | Design, thresholds | xtemp_failures | xtemp_margin_mv | Threshold margin | lock_time_us | rule_violations | Cross-temperature CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 552a50a, 3/8 and 5/8 | 8 | 38.9 | +30 and +8 mV | 6.884 | 0 | 15.62 min | 31.49 min |
| ss_hot | 552a50a, 3/8 and 5/8 | 0 | 103.8 | +28 mV | 7.774 | 0 | 7.34 min | 24.62 min |
| ff_cold | 552a50a, 3/8 and 5/8 | 0 | 231.3 | +118 mV | 6.738 | 0 | 10.99 min | 34.45 min |
| ss_hot | e3cff73, 0.3 and 0.7 | 5 | -550.5 | -44 mV | 6.852 | 0 | 6.86 min | 21.86 min |

The threshold margin is the static figure above for the directions that the corner runs. At tt the
eight failures are the hot-to-cold cases of the divider (previous section), and every case kept lock
with vctrl inside the window. The smallest margin, 38.9 mV, is the 198 MHz case locked at -40 °C with
band 2 from 125 °C. The ss_hot row of e3cff73 failed in its five calibrations at -40 °C. That run
still took a margin from the band that a failed calibration left, where the bench now gives such a
case no margin. The four references that did calibrate locked at 125 °C with 97 to 231 mV of margin.

The model's cold starts with the new thresholds locked at every reference, in 6.06 to 6.88 us at tt,
6.07 to 7.77 us at ss_hot and 6.15 to 6.74 us at ff_cold. At ff_cold the divider at -40 °C followed
codes 3 to 5 from 125 °C, whose ring ran at 0.95 to 1.02 GHz, up to an input quarter of 1.6 times
the ring.

The cross-temperature part measures one other temperature at ss_hot and ff_cold and both extremes at
tt. Its parameter runs take 6 to 10 CPU minutes a temperature, and the model and divider runs 1 to
1.5 more for each direction. The two model runs of a case take about 4 and 2 CPU seconds in Icarus.

With e3cff73 the ff_cold bench stopped before this part, in a loss case (`the sequencer never
reached LOCKED`), and its own parameter runs took 42 CPU minutes, because the ring stood still in the
sweep from code 3 up and every code was measured again on its own. A scratch run of the
cross-temperature part from those parameters found the ring silent at every code but 0 at 125 °C.
Neither happens with 552a50a.
