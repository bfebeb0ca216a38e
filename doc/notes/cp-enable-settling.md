# cp: the first edge after the pump's enable met an unsettled pump

The model's phase step and the transistor run of the `loop` bench differed by 24.8 % of the step at
tt, 30.6 % at ss_hot and 32.6 % at ff_cold (sign-off run of e8b239c, schematic). In the transistor
run the error stayed near 150 ps for two cycles and then fell with the model's slope, two cycles
late.

## Cause

The loop bench enables the pump half a reference period (2.4 ns) before the first compared edge.
The pump then cut its output cascode gates and its dummy follower's tails while disabled. A probe of
the tt transistor run, with the pump's inner nets saved (a scratch copy of the bench's deck, run to
19 ns), showed:

- the dummy node, left floating while disabled, sat at 0.05 V and took about 7 ns to climb back to
  vctrl (0.26 V at the first edge, 0.54 V 5 ns later);
- the cascode gates slewed from the rails and were still 0.2 V off at the first edge;
- so the first up and down pulses shared charge between vctrl and the source and sink nodes, and
  vctrl fell 37 mV where a 150 ps lead should raise it 27 mV (mean over half a nanosecond before
  and after the edge). At 533 MHz/V that slowed the oscillator by about 3,000 ppm for the first
  cycles.

The settling run showed the same -37 mV at its first edge. The model's pump is ready at once, so the
difference between the two is the pump's enable, not the loop.

## Fix

The pump keeps its currents, cascode gates and dummy follower at their operating point at all
times, and has no enable input of its own (`analog/cp.spice`). The detector's enable already holds
up and dn low, which steers both currents into the dummy and leaves vctrl at high impedance, which
is all that a lost reference needs. The pump draws 383 uA from the supply while up and dn are low (an operating point of bias and pump
at tt with vctrl at 0.6 V, in which the dummy sits at 0.594 V), against 110 uA disabled before; nothing else changes in the running state. The pump's port list loses `en`,
and every deck that places the pump follows.

## Result

Same bench, same corner, after the change (`signoff sim signoff/trock.toml loop --corner tt`):
the first edge raises vctrl by 17.8 mV in the settling run, and the transistor run reads 150.0,
122.5, 89.6, 57.2, 28.8 and 6.3 ps at cycles 0 to 10 (even cycles) against the model's 150.0, 128.6,
94.0, 58.0, 26.0 and 0.9 ps. `model_error_pct` is 4.1 % at tt (row: at most 20 %), and
`correction_pct` 95.8 %. The `pfd_cp` bench at tt is unchanged (152.1 and 153.1 uA, mismatch
-0.65 %).
