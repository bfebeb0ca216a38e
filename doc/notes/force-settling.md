# Force settling of C1 after a band step

When ACQUIRE steps the band, the sequencer disables the pump and holds `force` for CENTRE_WAIT = 20
clk_half cycles, 205 ns at a 195 MHz reference. Two force legs now act in that time. The pump's leg
pulls vctrl to mid-rail as before, and a half-scale copy of it in the filter (`analog/lpf.spice`)
pulls C1's node to the same level, so both nodes are at the force level when the pump starts.

| Leg | Devices | Thevenin resistance at tt, ss_hot, ff_cold |
|---|---|---|
| pump, on vctrl | 24 um header, 8 um footer, two 1.6 kohm rppd halves | 835, 945, 742 ohm |
| filter, on C1 | 12 um header, 4 um footer, two 3.2 kohm rppd halves | 1671, 1890, 1484 ohm |

Both legs hold the same level to within 1 uV (0.5992, 0.5693 and 0.6318 V), since every device of the
filter's leg is half of the pump's. With C1's leg, the slower time constant of the forced filter is
21 ns at tt, so the 205 ns wait is nearly ten of them.

## Cause

Before, only the pump's leg acted. C1 (13.6 pF) sits behind the filter's 16 kohm, so it settled with
about 229 ns. A hand-written deck of the same case with the bias, detector, pump and filter of 020053c
left C1 at 0.538 V against the 0.599 V force level at tt, 41 % of the 150 mV step, and vctrl then fell
onto C1 after the release.

A second cause showed once C1 settled. The pump drove its 24 um header through a 1 um inverter and its
footer from `force` itself, so the footer opened about 130 ps before the header. For that time the
header pulled vctrl toward vdd through 1.6 kohm, and with the footer of the filter's leg driven the
same way vctrl was still 15 to 22 mV off the level 20 ns after the release.

## Fix

- `analog/lpf.spice` gets a `force` port and a force leg on C1 with its own inverter
  (`.subckt lpf vctrl force vdd vss`). Every instance follows, in `analog/trock_analog.spice`,
  `benches/pfd_cp.sp`, the Python benches, the noise budget and the behavioural filter.
- In both legs a second inverter of the same size drives the footer, so the footer opens about 20 ps
  after the header. The pump's inverters have a 4 um nmos and an 8 um pmos, the filter's half that.
- A switch across R settled C1 as well in simulation. The leg was kept because its level matches
  the pump's leg by construction and no switch sits on vctrl.

With force low the filter's leg leaks 0.15, 1.98 and 0.07 nA into C1 at 0.6 V at tt, ss_hot and
ff_cold, and 3.1 nA at 0.3 V at ss_hot (operating points of the filter cell alone). Against the pump's
100 uA that is 0.16 ps of static phase at most. While force is high the leg draws 0.18 mA from the
supply, beside 0.39 mA more in the pump (operating points of bias, pump and filter at tt with force
high and low). STANDBY holds force, so a disabled part draws it too.

## Figures

The pump bench's force case starts both filter nodes at 3/8 vdd with the detector disabled, raises
`force` for 20 x 2 / 195 MHz and reads vctrl 20 ns after the release, against the level that both legs
hold in an operating point. A capacitor stands in for the rest of vctrl's load (the measured load of
the oscillator, comparators and divider control at the locked point, less the pump's own). The same
case then runs in the model with the corner's measured legs, filter and load.

| Corner | force_settle_mv | force_settle_model_mv | spur_dbc, before and after | static_phase_ps worst of 12, before and after |
|---|---|---|---|---|
| tt | 0.626 | 0.006 | -65.69, -65.64 | 41.557, 41.565 |
| ss_hot | 1.587 | 0.036 | -66.16, -66.15 | 52.408, 52.413 |
| ff_cold | 0.086 | 0.001 | -68.00, -67.98 | 33.025, 33.033 |

Every figure is from `signoff sim signoff/trock.toml pump --corner C -j 2` (schematic, divide-by-4
extracted), "before" on a clean copy of 020053c and "after" on 020053c with this change in the working
tree. The row `force_settle` is at most 10 mV. What is left 20 ns after the release is the charge that
the switches inject as they open, which the model leaves out, so the transistor figure sits above the
model's.

The case costs about 4 CPU seconds a corner (the transient, three small operating-point and .ac runs
and the model). The spur moves by 0.05 dB at most. A ripple run at tt with the old pump and the new
filter gave the old ripple again (331.36 against 331.39 uV), so the change comes from the pump's new
force drive and not from the leg. The mismatch samples match to 0.01 ps, because the new devices come
after the pump's steering devices in the netlist and the samples' draws stay with the same devices.

## Model

`model/pump_filter.sv` no longer sets both nodes to `force_v`. With force high the pump is off and
each node is pulled to `force_v` through its leg (`force_ohm`, `force_c1_ohm`), with R between them,
solved exactly along the two eigenvalues of that network (`force_step` in `model/base.sv`). The phase
accumulator follows the same law while force is high. The model bench measures both legs with
`blocks.Bench.force_legs`, and `model/params/typical.txt` carries the tt values of the pump run above.
A cold start with the typical set at 191 to 199 MHz gave the same lock times as before at seven
references and 21 and 76 ns less at 192 and 195 MHz (model runs of `runner.cold_start`, not a model
bench run). The model and loop benches were not rerun.
