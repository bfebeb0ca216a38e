# Trock datasheet

Trock is an integer-N charge-pump PLL for IHP SG13G2 thin-oxide devices at 1.2 V (1.14 to 1.26 V, -40
to 125 °C). It multiplies a 191 to 199 MHz reference by 32 in a complementary LC oscillator at 6.112
to 6.368 GHz and divides the oscillator by four, so the output is a differential CMOS clock of 1.528
to 1.592 GHz. The feedback path is the divide-by-4 followed by a TSPC divide-by-8.

The divide-by-4 is a ring of four dynamic latches with load modulation. Its control unit sets the
latch current to Idc = Ibias + Vctrl/R1, so the ring's own oscillation follows the oscillator across a
band. Ibias is a 5-bit code that the control logic trims at every start by counting the ring while it
free-runs with the oscillator off. The oscillator has sixteen bands (a 4-bit MIM bank), which the
logic picks by a binary search with vctrl held at mid-rail. The bank has four bits where the
specification names three. With three bits the bands reached no lower than 6.136 GHz between the
window comparators' trips at ss_hot_bcs and no higher than 6.361 GHz at ff_cold_wcs, where the locked
range with 1.5 % to spare needs 6.022 and 6.464 GHz (`vco` bench on 2dab160, schematic oscillator),
and no three-bit variant reached both within the swing row (`doc/notes/vco-window.md`).

## Operation

The output has three modes, set by `mode[1:0]`:

| mode | Name | Output | What runs |
|---|---|---|---|
| 00 | disabled | rests low | prescaler (free-running at the calibrated code) and logic |
| 01 | locked output | the divided oscillator, from the sequencer's LOCKED state on | everything |
| 10 | reference bypass | the reference | prescaler and logic, oscillator and pump off |

Code 11 acts as disabled. In mode 01 the output starts when the sequencer enters LOCKED, which is
before the `lock` flag rises. Every change of mode goes through a retimed break-before-make gate, so
no output pulse is cut short. Each select changes only in the low phase of the clock that it stops or
starts.

In bypass, a reference that stops and restarts can still shorten one pulse, though never below the
row's 40 % of the 1.592 GHz period. The worst case is a restart 0.1 ns before `ref_loss` rises, which
leaves a pulse of 1103, 1535 and 830 ps at tt, ss_hot and ff_cold (bench `outgate`, row
`outgate_restart`, schematic, CI run of 0125930). At ff_cold that is about a third of the reference's
own high time, so logic clocked from the bypass output must close its timing on an 830 ps pulse across
a loss and restart.

`lock` rises after four lock-detector windows in a row count fb within tolerance, and falls on one
window outside it. At reset the window is 64 clk_half cycles and the tolerance one count (LOCKCFG).

`ref_loss` rises when the reference stops. The watchdog that raises it runs on fb2, the middle tap of
the divide-by-8, which runs in every mode because the prescaler is never disabled. It learns the mean
gap between reference edges in fb2 cycles and flags a gap longer than that mean, rounded up, plus one
cycle, so its threshold follows the code and band in use. While `ref_loss` is high the pump is held at
high impedance, the band code is frozen and `lock` is low, and the mode pins can still take the output
away. The flag clears after 16 good reference periods. A loss in ACQUIRE or LOCKED keeps the codes and
acquires again when the reference returns, and a loss in any other state restarts from the Ibias
calibration.

`cal_fail` rises when no Ibias code counts within its fit tolerance of the target, when the divider
returns no count at all, or when ACQUIRE finds vctrl outside the window a third time or would step
past band 0 or 15. The part then stays in CAL_FAIL with the oscillator off until a restart (CTRL bit 0)
or a reset.

## Integration

**Supplies.** The analog blocks have one supply, `vdd` at 1.2 V ±5 %, and ground `vss`. The logic uses
the kit's standard cells. `flow/run.sh` places and routes it in the stock OpenROAD flow and times it
at the cells' slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate, with
clk_half at 99.5 MHz, fb at 320 MHz, fb2 at 625 MHz and reg_clk at 200 MHz. The sign-off corners
are tt (1.2 V, 27 °C), ss_hot (ss devices, 1.14 V, 125 °C, worst-case passives) and ff_cold (ff
devices, 1.26 V, -40 °C, best-case passives).

**Reference.** `ref_in` takes a full-swing CMOS clock of 191 to 199 MHz. The block testbenches drive
it through 100 Ω with 100 ps edges (the loop bench through 50 Ω), and its input buffer loads it with
about 3 fF. The logic's own clock clk_half is the reference divided by two.

**Output.** `out_p` and `out_n` are CMOS drivers, characterised into 50 fF each.

**Coil.** The tank coil is a pi model of 1 nH with a Q of 10 at 6.24 GHz and 27 °C
(`analog/coil.spice`). Its loss follows the top metal's sheet resistance, so Q is 13.4 at -40 °C and
7.3 at 125 °C. The PDK has no inductor model and the coil is not drawn.

**Model.** Chip teams integrate Trock from the real-number SystemVerilog model, top `trock` in
`model/trock.sv`. It holds the synthesisable control logic of `rtl/` unchanged, wrapped in real-number
blocks of the analog circuits, and counts breaches of the design's rules (no cut output pulse,
prescaler free-running only with the oscillator off, pump and band frozen after a reference loss,
locked vctrl inside the window). It was run in Icarus Verilog 13 with `-g2012`, which every bench and
test here uses, and in Verilator 5.046 with `--binary --timing`:

    iverilog -g2012 -s tb_trock -o trock.vvp rtl/*.sv model/base.sv $(ls model/*.sv | grep -v base.sv)
    vvp -n trock.vvp +params=model/params/typical.txt +scenario=cold_start +reference_hz=195e6 +window_phase=0 +run_s=14e-6 +band=-1 +ibias=-1

The model and its bench are standard SystemVerilog and pass Verilator 5.046's lint (`verilator
--lint-only --timing`). Built in Verilator, the cold start at 195 MHz with the committed typical
parameters settles after 7.764 us in band 6 at Ibias code 16 with no rule breach, and a reference lost
in lock raises ref_loss after 2.82 periods, the same figures as Icarus (`model/runner.py` in both
simulators, tests in `tests/test_model_runner.py`). With the typical set before it, scratch runs of
every scenario of `model/runner.py`, among them cold starts at 191, 195 and 199 MHz and 18 loss cases,
also agreed to the last printed digit. `model/README.md` gives the Verilator build and what a
testbench of one's own must allow for at time 0.

An integrator's own testbench instantiates `trock`, drives `reg_clk` and passes `+params=PATH`. `model/base.sv` must be
compiled before the other blocks, and one simulation holds one `trock` at one corner. The committed
parameter file `model/params/typical.txt` is the tt set, generated by `make typical-params` from the
`model` bench at tt on 66e51ea (signoff sim, schematic, divide-by-4 extracted). A set for another corner is written by the model
bench itself to `spec/model/CORNER/params.txt` under its output folder (`signoff sim
signoff/trock.toml model --corner ss_hot --out FOLDER`). A missing, repeated, unknown or unparsable
parameter stops the simulation with `$fatal`. `model/README.md` lists the parameters and the nets that
a testbench can observe (vctrl, vco_hz, the codes, `violations`).

**Reset and start-up.** `rst_n` is an asynchronous active-low reset. In simulation it must be driven
high and then low after time 0, because an asynchronous reset acts only on its edge. Each clock domain
leaves reset on the second edge of its own clock after `rst_n` rises. Reset puts every block off but
the prescaler, which runs at Ibias code 16, so fb2 and the watchdog run from the start. After release
the logic always calibrates Ibias first, whatever the mode, then runs the band search and acquisition
in mode 01 or waits in STANDBY in the other modes. Leaving STANDBY for mode 01 calibrates Ibias again
before the band search, so a part that idled through a temperature change locks with a fresh code. The first register write that takes effect is the
one sampled on the third reg_clk edge after `rst_n` rises. `mode` is asynchronous and is taken once
two clk_half samples agree.

**Analog top.** `analog/trock_analog.spice` wires the analog blocks, and its ports meet the logic's as
in the second pin table. The bias block's enable is tied to `vdd` inside the analog top, because the
prescaler and the watchdog run in every mode.

## Pins

The IP's ports are those of the model top `trock` and the supplies.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.2 V ±5 % and ground |
| ref_in | in | reference | 191 to 199 MHz CMOS reference |
| rst_n | in | asynchronous | reset, active low |
| mode[1:0] | in | asynchronous, synchronised on clk_half (and on fb2 during a reference loss) | 00 disabled, 01 locked output, 10 reference bypass, 11 as 00 |
| reg_clk | in | bus clock | register port clock, 10 to 200 MHz, unrelated to the reference |
| reg_we | in | reg_clk | register write enable, sampled on the rising reg_clk edge |
| reg_addr[3:0] | in | reg_clk | register address |
| reg_wdata[7:0] | in | reg_clk | register write data |
| reg_rdata[7:0] | out | reg_clk | read data for reg_addr, combinational |
| out_p, out_n | out | output clock | differential output, 1.528 to 1.592 GHz locked, the reference in bypass, low when disabled |
| lock | out | clk_half, cleared from fb2 | loop locked |
| ref_loss | out | fb2 | reference lost |
| cal_fail | out | clk_half | calibration failed |

The register port runs on `reg_clk`, the integrator's bus clock, at any rate from 10 to 200 MHz and
in any phase to the reference. Every access completes in one reg_clk cycle, also while the reference
is stopped. `reg_we`, `reg_addr` and `reg_wdata` must settle within 30 % of the reg_clk period after
its rising edge, and `reg_rdata` is then valid 70 % of the period after that edge, which leaves 30 % for
the integrator's setup (the flow's constraints, timed at 200 MHz). clk_half, the reference divided by
two (95.5 to 99.5 MHz), is not a pin of `trock`.

Between the analog top `trock_analog` and the logic `trock_ctrl` the nets are:

| Net | From | To | Domain | Function |
|---|---|---|---|---|
| clk_half | refdiv2 | trock_ctrl | reference / 2 | logic clock |
| fb | div8 | trock_ctrl, pfd | oscillator / 32 | feedback clock, calibration and lock counters |
| fb2 | div8 | trock_ctrl | oscillator / 16 | watchdog clock |
| hi, lo | vwin | trock_ctrl | asynchronous | vctrl above 5/8 or below 3/8 of vdd |
| pll_on, ref_on | outgate | trock_ctrl | clk4, reference | the gate's retimed selects |
| vco_en | trock_ctrl | vco, vwin | clk_half | oscillator enable, held high while pll_on is high |
| div_en | trock_ctrl | div4_ctrl, div8 | | prescaler enable, always high |
| pump_en | trock_ctrl | pfd | clk_half, cleared from fb2 | detector enable, low while ref_loss is high |
| guard | trock_ctrl | pfd | clk_half | detector guard, high in LOCKED |
| force | trock_ctrl | cp, lpf | clk_half | holds vctrl and C1 at mid-rail |
| band3 to band0 | trock_ctrl | vco | clk_half | oscillator band, 0 the fastest |
| ibias4 to ibias0 | trock_ctrl | div4_ctrl | clk_half | divider bias code |
| sel_pll, sel_ref | trock_ctrl | outgate | clk_half, cleared from fb2 | output gate selects |
| ref_loss | trock_ctrl | outgate | fb2 | clears the gate's reference branch |

`force` is a SystemVerilog keyword, so the logic declares it as the escaped identifier `\force `.

## Specification

Every row of the specification and every project row of `signoff/trock.toml` is listed below with its
limit and its figure at each sign-off corner where it runs. The oscillator and divider rows run at all
five corners, the two passive crossings ss_hot_bcs and ff_cold_wcs among them, and the other rows at
tt, ss_hot and ff_cold. "CI" in the run column marks the clean-clone sign-off run of commit a4634e7
(`signoff run` on each configuration in `signoff/`, as `.ci/run` calls it, SIGNOFF PASS for both),
whose figures are also in the README's results table. "Schematic, div4 extracted" means that every
block is simulated from its schematic with junction areas and estimated wire loads, and the
divide-by-4 from its drawn and extracted layout (capacitance only). Rows marked **unmet** stand in
`signoff/pending` with their reason. A stretch row gates nothing.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | Source | Run |
|---|---|---|---|---|---|---|---|---|
| `vco_fmin`, lowest oscillator frequency over bands and window | at most 6.112 GHz | 5.595 | 5.637 | 5.505 | 5.851 | 5.326 | schematic, div4 extracted | CI, bench `vco` |
| `vco_fmax`, highest oscillator frequency | at least 6.368 GHz | 6.856 | 7.111 | 6.577 | 7.132 | 6.549 | schematic, div4 extracted | CI, bench `vco` |
| `vco_overlap`, smallest overlap of adjacent bands | at least 20 % | 72.3 | 70.2 | 76.0 | 73.9 | 72.2 | schematic, div4 extracted | CI, bench `vco` |
| `vco_fmin_window`, lowest frequency between the window comparators' trips | at most 6.112 GHz | 5.641 | 5.701 | 5.546 | 5.910 | 5.366 | schematic, div4 extracted | CI, bench `vco` |
| `vco_fmax_window`, highest frequency between the trips | at least 6.368 GHz | 6.794 | 7.040 | 6.513 | 7.063 | 6.482 | schematic, div4 extracted | CI, bench `vco` |
| `vco_overlap_window`, smallest overlap of adjacent bands between the trips | at least 20 % | 51.3 | 42.9 | 58.5 | 50.0 | 51.1 | schematic, div4 extracted | CI, bench `vco` |
| `vco_swing`, smallest oscillator swing a side | at least 0.25 V | 0.494 | 0.277 | 0.606 | 0.319 | 0.595 | schematic, div4 extracted | CI, bench `vco` |
| `div4_fmin`, lowest divided input at the calibrated code | at most 5.8 GHz | 2.7 | 2.8 | 2.5 | 2.9 | 2.5 | extracted layout | CI, bench `div4` |
| `div4_fmax`, highest divided input at the calibrated code | at least 6.7 GHz | 8.1 | 7.3 | 8.9 | 7.3 | 8.9 | extracted layout | CI, bench `div4` |
| `div4_layout_fmax`, drawn divide-by-4 alone | at least 6.7 GHz | 8.1 | 7.3 | 8.9 | 7.3 | 8.9 | extracted layout | CI, bench `div4` of `signoff/div4.toml` |
| `div4_fmin_cross`, lowest divided input, code from the other temperature extreme | at most 5.8 GHz | 3.1 | 2.8 | 2.5 | 2.9 | 2.4 | extracted layout | CI, bench `div4` |
| `div4_fmax_cross`, highest divided input, code from the other temperature extreme | at least 6.7 GHz | 7.8 | 7.3 | 8.9 | 7.3 | 8.8 | extracted layout | CI, bench `div4` |
| `div4_start`, the later start of the free-running ring at code 16 from the latched state and from 0 V | at most 80 ns | 34.5 | 41.8 | 30.5 | 34.9 | 42.4 | extracted layout | CI, bench `div4` |
| `div4_ctrl_tracking`, Idc against Ibias + Vctrl/R1 | at most 10 % | 1.42 | 3.09 | 7.31 |  |  | schematic | CI, bench `div4_ctrl` |
| `chain_miscount`, running codes miscounted through c2c and div8 | 0 | 0 | 0 | 0 |  |  | schematic, div4 extracted | CI, bench `chain` |
| `ref_spur`, reference spur | at most -45 dBc | -67.7 | -64.5 | -68.2 |  |  | schematic, div4 extracted | CI, bench `pump` |
| `static_phase`, static phase error, worst of 12 mismatch samples (stretch) | at most 30 ps | 19.3 | 25.7 | 14.4 |  |  | schematic, div4 extracted | CI, bench `pump`, 12 mismatch samples a corner |
| `static_phase_mean`, mean of the samples' signed static phase offsets (stretch) | within ±5 ps | -0.44 | -0.18 | -1.46 |  |  | schematic, div4 extracted | CI, bench `pump`, 12 mismatch samples a corner |
| `jitter`, integrated jitter 10 kHz to 40 MHz (estimate) | at most 1.5 ps | 0.380 | 0.494 | 0.290 |  |  | model | CI, bench `model` |
| `jitter_stretch` (stretch) | at most 1.2 ps | 0.380 | 0.494 | 0.290 |  |  | model | CI, bench `model` |
| `lock_time`, cold start to 100 ppm with both calibrations | at most 10 µs | 7.88 | 7.81 | 7.80 |  |  | model | CI, bench `model` |
| `ref_loss`, missing reference periods before the flag | at most 8 | 4.32 | 4.59 | 3.89 |  |  | model | CI, bench `model` |
| `model_rules`, model rule breaches | 0 | 0 | 0 | 0 |  |  | model | CI, bench `model` |
| `xtemp_failures`, codes held across temperature that fail | 0 | 0 | 0 | 0 |  |  | model | CI, bench `model` |
| `edge_margin`, lock on a trip held across temperature, margin to vdd/4 and 3vdd/4 | at least 0 mV | 104.3 | 69.1 | 75.4 |  |  | model | CI, bench `model` |
| `force_settle`, vctrl's distance from the force level 20 ns after a force of CENTRE_WAIT from 3/8 vdd | at most 10 mV | 0.660 | 1.675 | 0.096 |  |  | schematic, div4 extracted | CI, bench `pump` |
| `output_pulse`, shortest output pulse across mode changes | at least 40 % | 49.5 | 48.6 | 49.0 |  |  | schematic | CI, bench `output` |
| `outgate_pulse`, shortest pulse in the gate's check deck | at least 251 ps | 312 | 308 | 311 |  |  | schematic | CI, bench `outgate` |
| `outgate_restart`, pulse after a restart 0.1 ns before ref_loss | at least 251 ps | 1103 | 1535 | 830 |  |  | schematic | CI, bench `outgate` |
| `lock_typ`, phase error over the last 20 cycles | at most 50 ps | 1.9 |  |  |  |  | schematic, fitted stand-ins | CI, bench `loop`, settling run |
| `lock_corners`, phase error over the last 20 cycles | at most 50 ps | 1.9 | 5.8 | 1.0 |  |  | schematic, fitted stand-ins | CI, bench `loop`, settling run |
| `lock_count`, count error | 0 | 0 | 0 | 0 |  |  | schematic, div4 extracted | CI, bench `loop`, transistor run |
| `lock_correction`, share of the step removed in 10 cycles | at least 10 % | 75.5 | 76.3 | 64.7 |  |  | schematic, div4 extracted | CI, bench `loop`, transistor run |
| `model_agreement`, model against transistors on a phase step | at most 20 % | 7.28 | 10.06 | 3.05 |  |  | model and schematic, div4 extracted | CI, bench `loop`, transistor run |
| `power`, every analog block, locked (limit at tt only) | at most 36 mW at tt | 9.13 | 7.12 | 11.29 |  |  | schematic, div4 extracted | CI, bench `loop`, transistor run |
| `logic_failures`, logic testbench failures | 0 | 0 |  |  |  |  | RTL and model | CI, bench `logic` |
| `logic_cases`, logic testbench cases run | at least 6 | 64 |  |  |  |  | RTL and model | CI, bench `logic` |
| `flow_violations`, routing, antenna and DRC violations of the routed logic | 0 | 0 |  |  |  |  | routed layout | CI, bench `flow` (`flow/run.sh`), slow and fast Liberty corners |
| `flow_setup`, worst setup slack, slow and fast with 5 % derate | at least 0 ns | +0.0632 |  |  |  |  | routed layout | CI, bench `flow`, slow corner |
| `flow_hold`, worst hold slack, slow and fast with 5 % derate | at least 0 ns | +0.0875 |  |  |  |  | routed layout | CI, bench `flow`, fast corner |

The Ibias DAC takes its reference from the bias block: one constant-gm unit and 1.5 copies of the
vdd/2 over Rb current, 48 uA at tt, into a 40-finger diode. The ring's current need rises about 11 %
from -40 to 125 C and about 10 % from 1.14 to 1.26 V; that mix follows both, where the constant-gm
current alone rose 1.7 times with temperature (`doc/notes/div4-reference.md`). Through the real chain
(schematic, divide-by-4 extracted) the targets lie at least 8 codes inside each end of the DAC's 32
codes at the corner's temperature and at both temperature extremes: `div4_dac_span` 14, 8 and 8 at
tt, ss_hot and ff_cold in the CI run of 91279a3, and 8 to 10 at the four crossings of the
specification's ranges (`signoff sim benches/crossings.toml chain` on the tree of 4a5a074). In the same
CI run `xtemp_failures` is 0 at every corner (model).

The loop bench runs the specification's two runs at each corner, because the whole transistor loop
takes about an hour of CPU a corner. The settling run has the oscillator and the dividers as stand-ins
fitted at the corner, every other block as transistors, and runs 130 reference cycles from the preset
with a 150 ps phase step and the reference at exactly 195 MHz. The transistor run has every block as
transistors and runs 11 reference cycles from a chain settled near lock, with a 150 ps step. The whole
transistor loop (`make loop-full`, 150 cycles from the preset, the divide-by-4 extracted) ended at
19.2, 10.9 and 4.4 ps at tt, ss_hot and ff_cold with no count error (`doc/notes/loop-full.md`, runs of
11db73c).

The pump drives 100 µA, four times its 25 µA reference, into a filter of 17 kohm and 13.6 pF with
0.1 pF on vctrl beside the oscillator's own load. Between the window trips the oscillator's gain is
447 to 573 MHz/V at tt over the bands that a 191 to 199 MHz reference can select, 491 to 546 at
ss_hot and 470 to 562 at ff_cold. The model bench takes the loop's crossover and phase margin from
Icp Kvco Z(s) / (N s) with half a reference period of delay at every point between the trips where
such a reference locks. In the CI run the crossover spans 3.50 to 4.35, 3.54 to 3.89 and 3.92 to
4.58 MHz at tt, ss_hot and ff_cold, with at least 55.9, 57.4 and 54.9 degrees. The 54.9 degrees at
ff_cold (band 0 near the lower trip) misses the 55 degrees we hold for a 4 MHz loop
(`signoff/pending`). The settling run ends with a static error of 0.9, 3.7 and -0.2 ps read at the
detector's clocks, and 22.0, 37.2 and 11.3 ps at ref_buf and fb, which adds the delay of the
detector's input buffers.

The jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so `model/noise_budget.py` takes the oscillator's impulse sensitivity function from charge
kicks in one transient and the device noise from `.noise` at bias points along the cycle, and combines
them with the pump, filter, reference and divider noise through the loop's transfer functions.

The cross-temperature rows hold a part that is calibrated at one temperature extreme and kept locked
at the other, in the same process corner and supply. The divide-by-4 bench trims at the other extreme
and divides at the corner's own temperature, both ways round at tt, and the held code keeps a divided
range at every corner (`div4_fmin_cross` and `div4_fmax_cross` above). The model bench runs the whole
loop the same way (`xtemp_failures`).

## Registers

The register port is synchronous to reg_clk, and the registers live in the reg_clk domain, so a read
or write never waits for the reference. Unused bits and addresses read 0.

| Address | Register | Bits | Field | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | restart | 0 | W, reads 0 | write 1 to restart the sequence from IBIAS_CAL |
| | | 1 | ibias_override | 0 | RW | ibias follows the IBIAS register |
| | | 2 | band_override | 0 | RW | band follows the BAND register, the band search is skipped and ACQUIRE never steps |
| | | 3 | lock_enable | 1 | RW | lock detector enable |
| 0x1 | IBIAS | 4:0 | ibias | 16 | W: override value, R: code at the pins | Ibias code of the divide-by-4 |
| 0x2 | BAND | 3:0 | band | 0 | W: override value, R: band at the pins | oscillator band, 0 the fastest |
| 0x3 | STATUS | 7 | lock | 0 | R | loop locked |
| | | 6 | ref_loss | 1 (reads 0 about two cycles of each clock after reset release) | R | reference lost, as clk_half sees it |
| | | 5 | cal_fail | 0 | R | calibration failed |
| | | 2:0 | state | 0 | R | sequencer state (table below) |
| 0x4 | LOCKCFG | 7:4 | lock_window | 4 | RW | lock window in units of 16 clk_half cycles, 0 acts as 1 |
| | | 3:0 | lock_tolerance | 1 | RW | allowed difference of the fb count from twice the window length, in counts |
| 0x5 | CALCOUNT | 7:0 | cal_count | 0 | R | last calibration count (Ibias or band step), saturating at 255 |

A write to CTRL sets all four of its bits, so a restart that keeps the lock detector on is written as
0x09. With the Ibias override set, IBIAS_CAL makes one count of the forced code for CALCOUNT and goes
on without the fit test.

The writable fields reach the sequencer through a held copy and a toggled request. A write sampled on
a reg_clk edge is sent on the next reg_clk edge and reaches the sequencer on the third clk_half edge
after that, so one reg_clk cycle and two to three clk_half cycles after it was sampled (at most 100 ns
plus 31 ns at 10 MHz and 191 MHz). A restart acts one clk_half cycle later, and an overridden code
reaches its pins three clk_half cycles after its field. A write that comes while the previous transfer
is still under way, up to three cycles of each clock, waits for it, and writes that waited go as one
transfer with their latest values. Two restarts may merge into one this way, but a restart is never
lost. While the reference is stopped the writes read back at once and wait in the register block, and
they reach the sequencer when clk_half runs again. A restart written during a loss therefore acts once
the reference has returned, and since it arrives while `ref_loss` is still high, the sequence starts
again from IBIAS_CAL.

IBIAS, BAND, CALCOUNT and the lock, cal_fail and state fields of STATUS are read from a copy that
crosses back from clk_half the same way and follows the logic within six cycles of each clock. While
the reference is stopped the copy keeps the last values that clk_half sent. The ref_loss bit has a
synchroniser of its own, so it reads 1 from the second reg_clk edge after the `ref_loss` pin rises,
with clk_half stopped, and the lock bit reads 0 while it is 1.

| State | Code | Blocks on besides the prescaler |
|---|---|---|
| IBIAS_CAL | 0 | force |
| BAND_SEARCH | 1 | oscillator, force |
| ACQUIRE | 2 | oscillator, pump (force for 20 cycles after a band step) |
| LOCKED | 3 | oscillator, pump, guard, sel_pll |
| CAL_FAIL | 4 | force |
| STANDBY | 5 | force (disabled or bypass mode after calibration) |
| REF_WAIT | 6 | oscillator if the loss came in ACQUIRE or LOCKED, otherwise force |

## Start-up sequence

The sequence runs on clk_half (10.3 ns at a 195 MHz reference). Each code reaches the pins three
clk_half cycles after the sequencer sets it, and the settling counts include that delay. The cycle
counts come from `rtl/ctrl_sequencer.sv` and `rtl/ctrl_lock_detect.sv`, and the times from the logic
testbench's cold starts at 191, 195 and 199 MHz on the model with the typical set (`doc/logic.md`).

| Step | Work | clk_half cycles | Time |
|---|---|---|---|
| IBIAS_CAL (after reset, a restart, a loss outside ACQUIRE and LOCKED, and on leaving STANDBY for mode 01) | five-bit binary search on the free-running divider, then a count of the other code of the pair that straddles the target, each 8 settling and 32 counting cycles. The target is a count of 64 (fb equal to the reference). The nearer code is kept if it lies within half the measured step plus one count | about 330 | 3.3 to 3.4 µs |
| BAND_SEARCH | four-bit binary search from band 8 with vctrl forced to mid-rail, each 16 settling and 64 counting cycles, keeping the slowest band that counts at least 128 | about 360 | 3.7 to 3.8 µs |
| ACQUIRE | force released, pump on, 50 cycles, then a look at hi and lo. Out of the window, the band steps once toward the centre with vctrl forced to mid-rail for 20 cycles, and ACQUIRE starts again. A third out-of-window result ends in CAL_FAIL | 50, and 70 a band step | 0.5 µs, and 0.7 µs a band step |
| LOCKED | four lock windows of 64 cycles within one count raise `lock` | about 290 | 2.9 µs |

In those cold starts LOCKED was reached 7.5 to 7.8 µs after reset release and `lock` rose 10.2 to
10.6 µs after reset release, in bands 8, 6 and 4 with no band step. The search's fourth step, which
the three-bit bank did not need, takes about 90 cycles (0.9 µs). The frequency settles well before the flag rises. The
`lock_time` row measures from reset release to the first of the fb periods that stay within 100 ppm of
the reference, and takes the worst of cold starts at 191 to 199 MHz in 1 MHz steps on the model at
each corner. With a stopped divider, IBIAS_CAL ends in CAL_FAIL after about 3.9 µs.

## Power

The `power` row is the supply power of every analog block in the locked transistor loop at tt. The
logic is not in that figure. The split below takes the block figures from each block's own testbench
at tt and puts the remainder on the blocks that have no power figure of their own. The specification's
limit is 36 mW at tt.

| Block | Power (mW) | Testbench at tt |
|---|---|---|
| every analog block, locked | 8.84 | `loop`, transistor run, mean over the last 5 reference cycles |
| c2c | 1.18 | `c2c`, driven by the extracted divide-by-4 |
| bias, pfd and cp | 0.75 | `pfd_cp`, the aligned copy on its own supply at 195 MHz |
| outgate | 0.61 | `outgate`, locked output at 1.59 GHz into 50 fF a side |
| div8 | 0.16 | `div8`, the copy clocked at 1.55 GHz |
| refdiv2 | 0.02 | `refdiv2`, 195 MHz reference |
| vco, div4, div4_ctrl and vwin | 6.12 | the remainder of the locked loop |
| lpf | 0 | no DC path |
| logic | not measured | |

The loop figure and each block figure come from `signoff sim signoff/trock.toml BENCH --corner tt`
on commit ec93e09 (schematic, with the divide-by-4 extracted where it appears). The block benches drive their blocks
with their own sources and loads, which differ a little from the loop's, so the remainder is an
estimate. The bias cell in `pfd_cp` has no load on its outputs for div4_ctrl and c2c, so what those
outputs carry in the loop is not in its figure. The oscillator, the divide-by-4 and its control have
no power figure of their own and are not split further.

## Area

The drawn divide-by-4 measures 90.6 x 79.2 µm, and signoff reports 7173.9 µm² (`div4.area_um2`,
`signoff run signoff/div4.toml` on the block with its tail sources in 8 um fingers, extracted layout).
The other blocks are not
drawn, so their area is an estimate by `doc/area_estimate.py` from the devices in `analog/*.spice`.
It takes each MOSFET's footprint as its gate area plus its two junction areas (the netlist's `as` and
`ad`), and each rppd and MIM at its body area. The MOSFET footprints are scaled by the ratio that the
drawn divide-by-4 shows between its layout (less its passives) and its own MOSFET footprint, which is
16.57. That ratio holds the wiring bands, guard rings and spacing of one hand-drawn block whose large
tail-gate MIMs leave room around them, so the estimate is a rough one and likely high.

| Block | Devices | Area (µm²) | Source |
|---|---|---|---|
| vco (without the coil) | 87 | 17,030 | estimate |
| lpf | 19 | 9,622 | estimate, nearly all of it C1 (13.6 pF) |
| cp | 43 | 9,860 | estimate |
| div4 | 39 | 7,173.9 | drawn, `signoff run signoff/div4.toml` |
| div4_ctrl | 53 | 5,263 | estimate |
| bias | 59 | 4,501 | estimate |
| c2c | 42 | 3,341 | estimate |
| outgate | 104 | 1,619 | estimate |
| pfd | 88 | 1,452 | estimate |
| vwin | 45 | 1,246 | estimate |
| div8 | 50 | 745 | estimate |
| refdiv2 | 17 | 285 | estimate |
| analog blocks in all | 646 | 62,138 | estimate with the drawn divide-by-4 |
| logic (`trock_ctrl`), standard cells without fill | 2,019 cells | 33,006 | routed, bench `flow` |
| logic (`trock_ctrl`), die of the routed block | | 80,296 (283.4 µm square) | routed, bench `flow` |
| coil | | not estimated | a pi model only, not drawn |

The table is the output of `python3 doc/area_estimate.py`, which also prints each block's MOSFET, rppd
and MIM footprints. The estimate leaves out the wiring between blocks, the supply grid and the coil.

## Plots

| Plot | Content | Source | How it was drawn |
|---|---|---|---|
| [tuning_curves.png](tuning_curves.png) | oscillator frequency against vctrl in every band at tt, ss_hot_bcs and ff_cold_wcs, with the locked range and the window comparators' trips | schematic, div4 extracted | `benches/plot_tuning.py` on `signoff sim` runs of the `vco` bench on commit 8e695b2 (`make tuning-plot` redraws it) |
| [lock_transient.png](lock_transient.png) | phase error and the mean vctrl of each cycle against time at tt | schematic, div4 extracted | `benches/plot_lock.py` on the whole transistor loop of `doc/notes/loop-full.md` (`signoff sim benches/loop_full.toml loop --corner tt`, commit 11db73c, eight-band oscillator) and the settling run of the `loop` bench at tt in the CI run of 16f31a6 (`make lock-plot` redraws it) |
| [phase_noise.png](phase_noise.png) | locked phase noise at the oscillator by source at tt | model estimate from .noise and the impulse sensitivity function, schematic, div4 extracted | `model/plot_phase_noise.py` on the `model` run at tt of the CI run of 85a61b1 (406 fs, eight-band oscillator; `make phase-noise` redraws it) |
| [div4_layout.png](div4_layout.png) | the drawn divide-by-4 | layout | `make layout-plot`, from `build/layout/div4.gds` |

The tuning curves and the phase noise were drawn with the extracted divide-by-4 as it stood before
its tail sources went to 8 um fingers. The lock transient's transistor part is the whole loop with
the extracted divide-by-4 of that drawing.
