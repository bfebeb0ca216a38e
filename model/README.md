# Trock real-number model

The model is the control logic of `rtl/` wrapped in real-number SystemVerilog blocks, one a file, under
the top `trock`, which has the IP's own ports. It runs in Icarus Verilog 13 (`-g2012`) and in Verilator
5.046 (`--binary --timing`) with the same results, and takes every analog figure from a parameter file
made at one corner, so the same source serves every corner.

The loop is modelled at the clk4 level. The oscillator's phase is integrated in cycles along the exact
solution of the pump and filter, which is recomputed at every change of pump current or force, and each clk4 edge
is placed by a Newton search on that phase and rounded to 1 fs. Between filter updates the tuning curve
is taken as linear about the present vctrl. This keeps a 10 us cold start near 3 CPU seconds while the
phase step response stays within a fraction of a picosecond of a cycle-by-cycle integration of the same
loop (`tests/test_model_runner.py`).

## Blocks

| File | Module | Law |
|---|---|---|
| `base.sv` | package `trock_model` | parameter file reader, tuning and free-running tables, filter solutions with force low and high |
| `refdiv2.sv` | `refdiv2_model` | ref_buf follows ref_in after `refdiv2_delay_s`, clk_half toggles on each ref_buf rising edge |
| `pfd.sv` | `pfd_model` | tri-state detector, both outputs clear `pfd_reset_s` after the second is set, guard as below |
| `pump_filter.sv` | `pump_filter_model` | `icp_up_a` and `icp_down_a` into vctrl (C2 and its own load), R and C1 behind it; with force high the pump is off and vctrl and C1 are pulled to `force_v` through `force_ohm` and `force_c1_ohm` |
| `vwin.sv` | `vwin_model` | hi above `vwin_hi_v`, lo below `vwin_lo_v`, both low while disabled |
| `vco.sv` | `vco_model` | the band's tuning curve at vctrl over 4, held off while en is low |
| `div4.sv` | `div4_model` | divides while the oscillator lies in the driven range, otherwise free-runs at the Ibias code's table |
| `c2c.sv` | `c2c_model` | clk4 follows the divider's output after `c2c_delay_s` |
| `div8.sv` | `div8_model` | fb2 is clk4/4 and fb is clk4/8, both `div8_delay_s` after clk4, reset while en is low |
| `outgate.sv` | `outgate_model` | selects retimed on the falling edge of their own clock, break before make, ref_loss holds and then clears the reference branch |
| `phase_accumulator.sv` | `phase_accumulator` | phase integration shared by the oscillator and the free-running divider |
| `trock_checks.sv` | `trock_checks` | rule checks (below) |
| `trock.sv` | `trock` | the top |
| `tb_trock.sv` | `tb_trock` | scenario bench for the runner |

With guard high, an fb edge that finds dn still set holds both detector outputs off until the next
reference edge. That reference edge only releases the hold and does not set up, as in the transistor
detector. The gate's loss delay is fixed at 1 ns (0.66 ns at ff and 1.3 ns at ss in the transistor
gate). The oscillator and divider enables are held on while pll_on is high, as the logic also does.

## Compiling and running

`model/runner.py` compiles and runs the model, and most users should go through it. By hand, the package
must be compiled before the blocks that import it:

    iverilog -g2012 -s tb_trock -o trock.vvp rtl/*.sv model/base.sv $(ls model/*.sv | grep -v base.sv)
    vvp -n trock.vvp +params=model/params/typical.txt +scenario=cold_start +reference_hz=195e6 +window_phase=0 +run_s=14e-6 +band=-1 +ibias=-1

In Verilator the same files build into one executable, which takes the same plusargs. The build takes
about 24 CPU seconds:

    verilator --binary --timing -Wno-fatal -j 2 --top-module tb_trock --Mdir obj_trock -o trock_model \
        rtl/*.sv model/base.sv $(ls model/*.sv | grep -v base.sv)
    obj_trock/trock_model +params=model/params/typical.txt +scenario=cold_start +reference_hz=195e6 +window_phase=0 +run_s=14e-6 +band=-1 +ibias=-1

`-Wno-fatal` lets the build go on past width and timescale warnings (the logic in `rtl/` has no
`` `timescale `` and no delays). Verilator differs from Icarus at time 0, and a bench of one's own should
allow for it. Every variable starts at 0 without an event, so a reset that is low from time 0 reaches the
logic's flops only at their first clock edge (the model covers the one place where that shows, the
divider's code). A process that has not yet started misses a change made at time 0, and a block with a
plain event list such as `always @(a)` runs once at time 0. Note also that Verilator 5.046 truncates
`$realtime` to whole time units when it is multiplied, so the model takes it into a `realtime` variable
first, and that a comment whose first word is `verilator` is read as a Verilator directive
(`doc/notes/verilator-lock-time.md`).

An integrator's own bench instantiates `trock` and passes `+params=PATH`. A missing file, a missing,
repeated, unknown or unparsable parameter, or a table of the wrong length stops the simulation with
`$fatal`. The parameters live in the package, so a simulation holds one `trock` at one corner. Note that
the logic's port `force` is a Verilog keyword and is written as the escaped identifier `\force `.

Benches can observe these nets inside `trock`:

| Net | Meaning |
|---|---|
| `vctrl`, `node1` | control voltage and the C1 node in volts, updated at least every 1 ns |
| `vco_hz` | oscillator frequency in Hz (0 while off) |
| `clk4`, `fb`, `fb2`, `clk_half`, `ref_buf` | clocks |
| `band`, `ibias`, `vco_en`, `div_en`, `pump_en`, `guard`, `force_mid`, `sel_pll`, `sel_ref` | logic outputs |
| `pll_on`, `ref_on`, `hi`, `lo` | gate and comparator outputs |
| `violations` | rule breaches so far |

## Parameter file

One parameter a line as `name value [value ...]`, whitespace separated, SI units, `#` starting a comment.
The first line is a comment that names the command that made the file. `model/params/typical.txt` holds
the typical set, from the `model` bench at tt on 66e51ea (signoff sim, schematic, divide-by-4 extracted).

| Name | Values |
|---|---|
| `corner` | corner name |
| `vdd_v`, `temp_c` | supply and temperature |
| `vco_vctrl_v` | at least 5 ascending control voltages from vdd/4 to 3vdd/4 |
| `vco_band0_hz` to `vco_band15_hz` | oscillator frequency at each of those voltages, band 0 the highest, one row for each of the `BANDS` bands of `trock_model` |
| `div4_vctrl_v` | at least 3 ascending control voltages |
| `div4_free_code0_hz` to `div4_free_code31_hz` | free-running clk4 frequency at each of those voltages, counted through c2c and div8, 0 where nothing is counted |
| `div4_driven_min_hz`, `div4_driven_max_hz` | input range that the divider divides at its calibrated code |
| `icp_up_a`, `icp_down_a` | pump currents |
| `lpf_r_ohm`, `lpf_c1_f`, `lpf_c2_f` | filter, C2 the drawn one |
| `vctrl_load_f` | vctrl's own capacitance besides the filter |
| `force_v` | level that the two force legs hold vctrl and C1 at |
| `force_ohm`, `force_c1_ohm` | Thevenin resistance of the pump's force leg on vctrl and of the filter's on C1 |
| `pfd_reset_s` | width of the coincident up and dn pulses in lock |
| `refdiv2_delay_s`, `c2c_delay_s`, `div8_delay_s` | ref_in to ref_buf, divider output to clk4, clk4 to fb |
| `vwin_hi_v`, `vwin_lo_v` | window comparator thresholds |

Both tables are linear between their points and extended along the end segments. A free-running segment
with a 0 at either end is silent all along. The divider follows the oscillator only inside the driven
range, and outside it the ring runs at its own code's frequency, which the checks report. The driven range
is measured at the calibrated code only, so the model does not narrow it at other codes.

## Runner

Each function takes the parameter file and a work folder, compiles the model there once (again only when
a source changes), runs one simulation with a bounded simulated time and returns a dict that includes
`violations`. Every function also takes `simulator`, `"icarus"` (the default) or `"verilator"`, and the two
builds live side by side in the folder. A failed compile or run, a missing simulator, a time-out, and a
missing or garbled result line raise `RuntimeError`.

| Function | Returns |
|---|---|
| `cold_start(params, folder, reference_hz, window_phase=0, run_s=14e-6, band=None, ibias=None)` | `lock_time_s` (infinite if never within 100 ppm to the end), `cal_fail`, `locked`, `ibias`, `band`, `vctrl_v` at the end, `breaches` (the count of each rule's breaches) |
| `loss(params, folder, reference_hz, state, mode, ibias, clk_half_phase, stopped_level, settle_s=0.2e-6)` | `loss_periods` (infinite if no flag within 20 periods) |
| `phase_step(params, folder, band, ibias, vctrl_v, reference_hz, step_s, cycles)` | `errors_s`, one phase error a reference cycle, positive when fb lags |
| `mode_changes(params, folder, reference_hz, delay_s=0, hold_s=2e-6)` | `min_pulse_pct`, the shortest output high or low time as a share of the faster clock's period |
| `force_settle(params, folder, start_v, hold_s, read_s, reference_hz=195e6)` | `release_vctrl_v` and `release_node1_v` as force falls, `vctrl_v` and `node1_v` `read_s` later |

A band or Ibias code given to `cold_start` is written to its register with the override bit four
cycles of the bench's 50 MHz `reg_clk` after reset release, which is how a part calibrated at another
temperature is checked.
The lock time runs from reset release to the fb edge that ends the first period of the last unbroken run
of fb periods within 100 ppm of the reference. In `loss`, the Ibias code is forced through the IBIAS
register and its override bit, the reference stops `settle_s` after the sequencer enters `state` (or
after reset release when `state` is None), just after the rising edge that leaves clk_half at
`clk_half_phase`, and it rests at `stopped_level`. `loss_periods` counts from that last rising edge. The
phase step forces the logic's outputs, presets vctrl, runs the loop open until fb's period is known,
enables the pump half a period ahead of the first compared fb edge and places ref_buf `step_s` ahead of
that edge. `mode_changes` locks, steps through all six changes between the modes (waiting for lock again
in locked mode) and ends with a reset in locked mode. `force_settle` holds the logic in reset with the pump
off, starts both filter nodes at `start_v` and raises force for `hold_s`, as after an ACQUIRE band step.

## Checks

`trock_checks` counts every breach into `violations` and prints it with its time. The runner sorts the
printed breaches by rule and raises when one matches no rule or their count differs from `violations`.

| Rule | Breach |
|---|---|
| Output pulses | an out_p high or low time under 40 % of the faster of the clk4 and reference periods |
| Prescaler | the divider free-running while the oscillator is enabled (sampled 1 ps after a change) |
| Reference loss | 8 reference periods after the last edge, ref_loss low or pump_en high; after that, a band change or pump_en rising before the reference returns |
| False flag | ref_loss rising within 1.5 reference periods of a reference edge |
| Window | the C1 node outside `vwin_lo_v` to `vwin_hi_v` while lock is high (vctrl itself carries each pump pulse on C2) |

The loss check is skipped when reset was applied since the last reference edge.
