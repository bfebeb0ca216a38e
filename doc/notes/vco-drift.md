# Oscillator drift over temperature after lock

The low varactor group hangs on a tap at 25/27 of a diode node one NMOS drop below `top`, from a
wide diode-connected `sg13_lv_nmos`, and the high group on vdd (`doc/notes/vco-gain.md`). The drop
grows by about 0.45 mV/K as the part cools, so the low group's gates sit lower when cold and every
band's curve moves toward lower vctrl. This keeps a lock that ACQUIRE accepted on either trip at one
temperature extreme inside the pump's range, vdd/4 to 3vdd/4, at the other (design review E2).

The margins below were worked out with the earlier bias, the low group one drop below `top` and the
high group 35/75 of that drop below it, which also fell as the part cooled. With the present bias
the model bench's edge margin (`edge_margin_mv`) is 104.3, 69.1 and 75.4 mV at tt, ss_hot and
ff_cold (clean-clone CI run of a4634e7), with no cross-temperature failure. The oscillator bench was not rerun at both temperature extremes with
it.

## Why the curves move

A band reaches a given frequency at a different vctrl when cold, mostly because the swing changes.
The coil's loss falls as it cools, so the tank swings more, and the varactor gates, which carry most
of the swing, reach further into inversion near the upper trip. Their mean capacitance then rises
and the band runs slower there. Near the lower trip the larger swing has little effect. The NMOS
threshold rises as the part cools, which on its own would make the band run faster at a given
vctrl, so it offsets part of the swing's effect.

With the biases of a6 (0.60 and 0.80 of `top`, four bank bits), band 0 at tt swings 0.55 to 0.59 V
a side at -40 C and 0.44 to 0.51 V at 125 C. At the upper trip it runs 6.819 GHz cold and 6.860 GHz
hot, at the lower trip 6.641 and 6.646 GHz. These are scratch runs of a bench copy limited to bands 0
and 15 (variant b1 in `doc/notes/vco-window.md`, schematic oscillator, extracted divide-by-4). A lock
on the upper trip at 125 C then needs vctrl 1.5 mV beyond 3vdd/4 at -40 C with ff devices and wcs
passives.

A bias that follows the threshold would cancel the part that helps. We took the opposite course, a
bias that falls as the part cools. With it, band 0 at tt runs 6.814 GHz cold and 6.830 GHz hot at
the upper trip and 6.634 and 6.600 GHz at the lower trip (candidate, runs below), so the two trips'
cases are closer to balanced.

## Margins of the candidate

For every band and both trips, the frequency at the trip is read at one temperature extreme, and the
vctrl at which the same band reaches it is found at the other, interpolated linearly between the
bench's four points of that band. The margin is that vctrl's distance inside vdd/4 to 3vdd/4 at the
corner's supply, negative outside. The trips are those of the locking temperature.

The curves are `signoff sim signoff/trock.toml vco --corner C --at temp=-40` and `--at temp=125` on
the osc4 working tree based on 2dab160 (schematic oscillator, extracted divide-by-4). At ss_hot and
ss_hot_bcs the 125 C curves are the corner's own run, and at ff_cold and ff_cold_wcs the -40 C
curves, since their decks are the same. The margins were worked out by a scratch script outside the
tree.

| Corner | Lower trip, 125 to -40 C | Upper trip, 125 to -40 C | Lower trip, -40 to 125 C | Upper trip, -40 to 125 C |
|---|---|---|---|---|
| tt | 69.1 mV (band 15) | 113.5 mV (band 0) | 195.0 mV (band 0) | 157.3 mV (band 15) |
| ss_hot | 36.0 mV (band 15) | 101.3 mV (band 7) | 211.4 mV (band 1) | 152.0 mV (band 15) |
| ff_cold | 117.2 mV (band 15) | 77.5 mV (band 0) | 163.6 mV (band 1) | 188.3 mV (band 15) |
| ss_hot_bcs | 56.4 mV (band 15) | 104.7 mV (band 7) | 209.0 mV (band 0) | 153.4 mV (band 0) |
| ff_cold_wcs | 103.2 mV (band 15) | 77.7 mV (band 0) | 164.0 mV (band 0) | 182.7 mV (band 14) |

The worst case is band 15 at ss_hot, locked on the lower trip at 125 C and cooled to -40 C, where
vctrl comes to rest at 0.321 V, 36 mV above vdd/4. A lock on the upper trip at 125 C, which failed
before, keeps at least 77 mV. The model bench's edge margin (the project row that E2 asks for) was
not run here, since the model still has three bank bits.
