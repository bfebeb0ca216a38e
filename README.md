# Trock

Trock is an integer-N LC clock generator for IHP SG13G2 at 1.2 V. It multiplies a 191 to 199 MHz
reference by 32 in a 6.112 to 6.368 GHz complementary LC oscillator, divides that by four in a
self-calibrating dynamic-latch divider, and delivers a glitch-free differential 1.528 to 1.592 GHz
clock with disabled, locked and reference bypass modes, a lock flag and a reference-loss flag.

The divide-by-4 is what sets the design apart. Its four dynamic latches with load modulation are
biased by a control unit that gives Idc = Ibias + Vctrl/R1, so the divider's own oscillation follows
the oscillator across a band, and Ibias is trimmed at start-up by counting the divider while it
free-runs with the oscillator off. Its clocked tails take their gate bias through AC coupling from a
replica of the tail stack, so the free-running tail current follows Idc rather than the clock's rest
level, and each clock phase has a tail source of its own, which removes a latched state of the ring.

```
 ref_in ─► refdiv2 ─┬─ ref_buf ─► pfd ─ up/dn ─► cp ─► vctrl ─┬─► vco ◄─► coil (pi model)
                    │              ▲ fb                lpf   ├─► vwin ─► hi, lo    │ tank p/n
                    │            div8 ◄─ clk4 ─ c2c ◄──────── div4 ◄─ vbiasp ─ div4_ctrl ◄─ vctrl, ibias[4:0]
                    ├─ ref_buf ──────────► outgate ─► out_p / out_n, pll_on, ref_on
                    └─ clk_half ─► trock_ctrl ◄─ fb, fb2, hi, lo, pll_on, ref_on
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, and `analog/trock_analog.spice`
wires them. The control logic `trock_ctrl` in `rtl/` is synthesisable SystemVerilog: it calibrates
the divider's Ibias code on the free-running prescaler, searches the oscillator band with vctrl forced
to mid-rail, closes the loop, watches the window comparators, lock and the reference, and drives the
output gate's selects (`doc/logic.md`). Chip teams integrate Trock from the real-number model in
`model/`, which wraps that logic in SystemVerilog blocks with the IP's own ports and checks its rules
with assertions (`model/README.md`). The divide-by-4 is drawn by `layout/div4.py` with the kit's own
PCells (`doc/div4_layout.png`, `doc/notes/div4-layout.md`), and every bench simulates its extracted
netlist. `flow/run.sh` takes the logic through the kit's stock OpenROAD flow at its slow and fast
Liberty corners with a 5 % derate (`doc/notes/flow-*.md`). What is still open stands in
`signoff/pending`.

## Results

Every figure below comes from the benches' logs of one `signoff run` of each configuration as
`.ci/run` calls it, on a clean clone of commit a4634e7 (SIGNOFF PASS for both configurations). The
oscillator and divider rows run at the five sign-off corners, the two passive crossings ss_hot_bcs and
ff_cold_wcs among them, and every other row at tt, ss_hot and ff_cold. The transistor figures come
from the schematic with the divide-by-4 extracted from its drawn layout (`parasitics = "c"`), and the
divider rows from the extracted block alone. The model figures come from the real-number model with
its parameters taken from block simulations of the same netlists at the same corner. The flow figures
come from the routed logic at the cells' slow and fast Liberty corners.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Oscillator lowest frequency | at most 6.112 GHz | 5.595 | 5.637 | 5.505 | 5.851 | 5.326 | schematic, divide-by-4 extracted | `vco` |
| Oscillator highest frequency | at least 6.368 GHz | 6.856 | 7.111 | 6.577 | 7.132 | 6.549 | schematic, divide-by-4 extracted | `vco` |
| Band overlap | at least 20 % | 72.3 | 70.2 | 76.0 | 73.9 | 72.2 | schematic, divide-by-4 extracted | `vco` |
| Lowest frequency between the window trips | at most 6.112 GHz | 5.641 | 5.701 | 5.546 | 5.910 | 5.366 | schematic, divide-by-4 extracted | `vco` |
| Highest frequency between the window trips | at least 6.368 GHz | 6.794 | 7.040 | 6.513 | 7.063 | 6.482 | schematic, divide-by-4 extracted | `vco` |
| Band overlap between the window trips | at least 20 % | 51.3 | 42.9 | 58.5 | 50.0 | 51.1 | schematic, divide-by-4 extracted | `vco` |
| Smallest oscillator swing a side | at least 0.25 V | 0.494 | 0.277 | 0.606 | 0.319 | 0.595 | schematic, divide-by-4 extracted | `vco` |
| Divide-by-4 lowest input at the calibrated code | at most 5.8 GHz | 2.7 | 2.8 | 2.5 | 2.9 | 2.5 | extracted | `div4` |
| Divide-by-4 highest input at the calibrated code | at least 6.7 GHz | 8.1 | 7.3 | 8.9 | 7.3 | 8.9 | extracted | `div4` |
| Drawn divide-by-4 alone, highest input | at least 6.7 GHz | 8.1 | 7.3 | 8.9 | 7.3 | 8.9 | extracted | `div4` of `signoff/div4.toml` |
| Lowest input, code from the other temperature extreme | at most 5.8 GHz | 3.1 | 2.8 | 2.5 | 2.9 | 2.4 | extracted | `div4` |
| Highest input, code from the other temperature extreme | at least 6.7 GHz | 7.8 | 7.3 | 8.9 | 7.3 | 8.8 | extracted | `div4` |
| Divide-by-4 start from the latched state and from 0 V, the later | at most 80 ns | 34.5 | 41.8 | 30.5 | 34.9 | 42.4 | extracted | `div4` |
| Idc against Ibias + Vctrl/R1 | at most 10 % | 1.42 | 3.09 | 7.31 |  |  | schematic | `div4_ctrl` |
| Running codes miscounted through c2c and div8 | 0 | 0 | 0 | 0 |  |  | schematic, divide-by-4 extracted | `chain` |
| Ibias codes beyond each calibration target, worst temperature | at least 3 | 14 | 8 | 8 |  |  | schematic, divide-by-4 extracted | `chain` |
| Reference spur | at most -45 dBc | -67.7 | -64.5 | -68.2 |  |  | schematic, divide-by-4 extracted | `pump` |
| Integrated jitter, 10 kHz to 40 MHz (estimate) | at most 1.5 ps | 0.380 | 0.494 | 0.290 |  |  | model | `model` |
| Cold start to 100 ppm, both calibrations | at most 10 us | 7.88 | 7.81 | 7.80 |  |  | model | `model` |
| Missing reference periods before ref_loss | at most 8 | 4.32 | 4.59 | 3.89 |  |  | model | `model` |
| Model rule breaches | 0 | 0 | 0 | 0 |  |  | model | `model` |
| Codes held across temperature that fail | 0 | 0 | 0 | 0 |  |  | model | `model` |
| Lock on a trip held across temperature, margin to vdd/4 and 3vdd/4 | at least 0 mV | 104.3 | 69.1 | 75.4 |  |  | model | `model` |
| Shortest output pulse across mode changes | at least 40 % | 49.5 | 48.6 | 49.0 |  |  | schematic | `output` |
| Shortest pulse in the gate check deck | at least 251 ps | 312 | 308 | 311 |  |  | schematic | `outgate` |
| Pulse after a restart 0.1 ns before ref_loss | at least 251 ps | 1103 | 1535 | 830 |  |  | schematic | `outgate` |
| Phase error, last 20 cycles (settling run) | at most 50 ps | 1.9 | 5.8 | 1.0 |  |  | schematic, fitted stand-ins | `loop` |
| Count error (transistor run) | 0 | 0 | 0 | 0 |  |  | schematic, divide-by-4 extracted | `loop` |
| Share of the step removed in 10 cycles (transistor run) | at least 10 % | 75.5 | 76.3 | 64.7 |  |  | schematic, divide-by-4 extracted | `loop` |
| Model against transistors on a phase step | at most 20 % | 7.28 | 10.06 | 3.05 |  |  | model and schematic, divide-by-4 extracted | `loop` |
| Power of every analog block, locked (transistor run) | at most 36 mW at tt | 9.13 | 7.12 | 11.29 |  |  | schematic, divide-by-4 extracted | `loop` |
| Static phase error, worst of 12 mismatch samples (stretch) | at most 30 ps | 19.3 | 25.7 | 14.4 |  |  | schematic, divide-by-4 extracted | `pump` |
| Static phase error, mean of the signed offsets of the samples (stretch) | within ±5 ps | -0.44 | -0.18 | -1.46 |  |  | schematic, divide-by-4 extracted | `pump` |
| Vctrl 20 ns after a force from 3/8 vdd for CENTRE_WAIT | at most 10 mV | 0.660 | 1.675 | 0.096 |  |  | schematic, divide-by-4 extracted | `pump` |
| Logic testbench failures, cases run | 0, at least 6 | 0, 64 | | | | | RTL and model | `logic` |
| Routed logic: routing, antenna and DRC violations | 0 | 0 | | | | | routed layout | `flow` |
| Routed logic: worst setup, worst hold slack at slow and fast, 5 % derate | at least 0 ns | +0.0632, +0.0875 | | | | | routed layout | `flow` |

The window rows read the bands between the window comparators' trips, where
ACQUIRE accepts a lock, and the edge-margin row a lock on either trip held from one temperature extreme
to the other (`doc/notes/vco-window.md`, `doc/notes/vco-drift.md`).

The divide-by-4's drawn area is 7173.9 um2 (`div4.area_um2`).

The loop bench runs the specification's two runs at each corner, because the whole transistor loop
takes about an hour of CPU a corner (`doc/notes/loop-cpu-time.md`). The settling run has the oscillator
and the dividers as stand-ins fitted at the corner, with every other block as transistors. It starts
from the preset with a 150 ps phase step and the reference at exactly 195 MHz, for 130 cycles, and gives the phase
error over its last 20 cycles and their mean (the static error, `static_error_ps` in the bench's log). The transistor run has every block
as transistors and starts in lock with a phase step. It gives the count, the correction and the power.
The whole transistor loop (`make loop-full`, every block transistors and the divide-by-4 extracted,
150 cycles from the preset) ended at 19.2, 10.9 and 4.4 ps at tt, ss_hot and ff_cold with no count
error, in two CPU hours a corner (`doc/notes/loop-full.md`). Those runs hold the eight-band oscillator
of 11db73c and have not been repeated with the sixteen-band one.

The jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise
analysis, so `model/noise_budget.py` takes the oscillator's impulse sensitivity function from charge
kicks in one transient and the device noise from `.noise` at bias points along the cycle (the tank's
devices and the varactor gates' bias). It combines them through the loop's transfer functions with the
pump's noise, the filter resistors' noise and the edge noise of the reference buffer and of the
divide-by-8's input gate (`doc/phase_noise.png`). The divide-by-4, the converter and the divide-by-8's
later stages are not counted. The model's agreement with the transistors on a phase step, and
what it took, is in `doc/notes/model-agreement.md`.

Plots in `doc/`: `tuning_curves.png` (`benches/plot_tuning.py` on `signoff sim` runs of the `vco` bench
at tt, ss_hot_bcs and ff_cold_wcs on commit 8e695b2, schematic with the divide-by-4 extracted, the
sixteen bands of the present oscillator) and `phase_noise.png` (`model/plot_phase_noise.py` on the
`model` run at tt of the CI run of 85a61b1, model estimate, eight-band oscillator). `make tuning-plot`
and `make phase-noise` redraw them from runs of their own. `lock_transient.png` (`benches/plot_lock.py`,
`make lock-plot`) shows the whole transistor loop at tt (eight-band oscillator) beside the CI bench's settling run, from the
runs named in `doc/notes/loop-full.md`, with the divide-by-4 extracted.
`div4_layout.png` (`make layout-plot`) shows the drawn divide-by-4.

## Running

The main job is the loop at the typical corner. It presets the band, the Ibias code and vctrl from
short block runs, runs the settling run and the transistor run, compares the model's phase step with
the transistors, and prints its figures and the table in `spec/table.md`:

    make loop

The unit tests of the project's own measurements, the model's runner and the logic's bench scripts:

    make test

Every bench simulates the drawn divide-by-4, so each target first draws it into
`build/layout/div4.gds` (`make layout`, with `$PDK_ROOT` set). `make blocks` runs every block bench at
one corner, `make model` the parameter runs, noise budget and model runs with the model locked at one
temperature extreme on the codes calibrated at the other, `make logic` the logic's testbench, `make
flow` the logic through the stock OpenROAD flow (about 6 minutes), `make div4-layout` the drawn
block's own sign-off (DRC, LVS and its extracted bench), `make signoff` both sign-offs, and `.ci/run`
does what CI does (tools, tests, the drawing, sign-off on every configuration in `signoff/` side by
side, and the open items). `make typical-params` regenerates
`model/params/typical.txt`, the typical parameter set that the logic testbench and integrators use
(`python3 model/typical_params.py --run PATH` takes it from the tt `params.txt` of an earlier model run;
the committed set comes from the `model` bench at tt of the clean-clone CI run of ac93350, schematic with the divide-by-4 extracted).
`make layout-plot` redraws `doc/div4_layout.png` from the GDS. `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges, outside CI, and rewrites the table in
`doc/notes/crossings.md`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout 0.30 (the `klayout`
binary with the kit's PCell library, and its Python module), Icarus Verilog 13, Verilator 5 for the
model's second-simulator tests, Yosys with `read_slang` for `make synth`, Python 3 with NumPy, pytest,
matplotlib and tkinter (the flow tests read the constraints in Tcl), and `signoff`, the sign-off
command installed on the design machines. `signoff` runs the DRC, the extraction and the LVS of the
drawn block with the kit's decks, Magic and Netgen. `signoff` judges every figure against the locked limits in
`signoff/trock.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, the coil model and `trock_analog.spice`, which wires them |
| `rtl/` | the control logic, one module a file |
| `tb/` | the logic's self-checking Icarus testbench around the model, and its runner |
| `model/` | the real-number model, its runner, the noise budget and the typical parameter set |
| `benches/` | ngspice decks and the measurement files they include (`measure/`), the loop, model and pump benches and their measurements, behavioural stand-ins, the crossings' configuration |
| `flow/` | the OpenROAD flow script, its settings and constraints, and the report reader |
| `layout/` | the klayout.db script that draws the divide-by-4, and its plot |
| `signoff/` | the sign-off configurations of the loop and of the drawn divide-by-4, the locked limits (also those of the drawn oscillator core, which no configuration includes yet) and the open items |
| `tests/` | pytest tests of the measurements, with their input cases and the planted faults |
| `doc/` | the datasheet, design review table, the logic's description, plots, the area estimate and design notes |
