# Control logic

The control logic (`rtl/`, top `trock_ctrl`) starts Trock up, keeps it locked and watches the reference.
It calibrates the divide-by-4 by counting its free-running output, picks the oscillator band, closes the
loop, raises `lock`, and raises `ref_loss` when the reference stops. It is synthesisable SystemVerilog,
one module a file, and Yosys reads it with `read_slang`.

## Clock domains

| Domain | Clock | Rate | Contents |
|---|---|---|---|
| clk_half | reference / 2 | 95.5 to 99.5 MHz | sequencer, lock decisions, mode pins, the registers' clk_half copy |
| fb | feedback (div8 output) | 92 to 312 MHz | calibration and lock counter |
| fb2 | middle tap of div8 | 184 to 625 MHz | watchdog, mode pins during a reference loss |
| reg_clk | integrator's bus clock | 10 to 200 MHz | registers and the register port |

Every domain has its own reset synchroniser (asserted with `rst_n`, released on the second edge of its
own clock). The counter window crosses into fb through a two-flop synchroniser together with a two-bit
tag, and the count comes back through a four-phase request and acknowledge. The fb2 domain samples
clk_half as data. `ref_loss` leaves fb2 as the asynchronous reset of a two-flop cell on clk_half, so the
sequencer sees the loss on its very first edge after the reference returns. For timing, every crossing
is asynchronous, and `pll_on` reaches `vco_en` through one OR gate.

The registers run on reg_clk so that an integrator can time an access against a clock of its own,
also while the reference and with it clk_half are stopped. `ctrl_handshake` carries a multi-bit value
between two clocks: the sender loads a held copy and toggles a request, the receiver takes the copy
once the synchronised request has changed and returns the toggle as the acknowledge, and the held
copy stays still until that acknowledge is back. After each write the writable fields go to clk_half
this way as one word. The restart bit rides in that word as a toggle, which clk_half turns into a
one-cycle pulse, and a restart written while a transfer is under way waits for the next one, so two
restarts can merge but never cancel. The status word (lock, cal_fail, state, the codes at the pins
and the calibration count) goes back to reg_clk in a loop that sends again as soon as the last word
is acknowledged. `ref_lost` has its own two-flop synchroniser into reg_clk, because it rises while
clk_half is stopped and STATUS must show it.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_half, fb, fb2 | in | clocks |
| rst_n | in | asynchronous reset, active low |
| mode[1:0] | in | 00 disabled, 01 locked output, 10 reference bypass (11 acts as disabled) |
| reg_clk | in | register port clock, 10 to 200 MHz |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write port, sampled on the rising reg_clk edge |
| reg_rdata[7:0] | out | read data for reg_addr, combinational |
| hi, lo | in | window comparators (vctrl above 5/8 vdd, below 3/8 vdd) |
| pll_on, ref_on | in | the output gate's retimed selects |
| vco_en | out | oscillator enable, held high while pll_on is high |
| div_en | out | prescaler enable, always high |
| pump_en | out | detector enable (low holds up and dn low, so the pump idles into its dummy), dropped at once by ref_loss |
| guard | out | detector guard, high in LOCKED |
| force | out | holds vctrl and C1 at mid-rail |
| band[3:0] | out | oscillator band, 0 the fastest |
| ibias[4:0] | out | divider bias code |
| sel_pll, sel_ref | out | output gate selects |
| lock, ref_loss, cal_fail | out | status flags |

`force` is a SystemVerilog keyword, so the port is declared as the escaped identifier `\force ` and is
connected as `.\force (net)`.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | CTRL | 0 | 0 | write 1 to restart the sequence from IBIAS_CAL (reads 0) |
| | | 1 | 0 | Ibias override: ibias follows the IBIAS register |
| | | 2 | 0 | band override: band follows the BAND register |
| | | 3 | 1 | lock detector enable |
| 0x1 | IBIAS | 4:0 | 16 | write: override value. Read: the code at the pins |
| 0x2 | BAND | 3:0 | 0 | write: override value. Read: the band at the pins |
| 0x3 | STATUS | 7, 5 | 0 | lock, cal_fail, both as clk_half sees them |
| | | 6 | 1 | ref_loss as clk_half sees it, high in reset and for about two cycles of each clock after it |
| | | 2:0 | 0 | sequencer state (table below) |
| 0x4 | LOCKCFG | 7:4 | 4 | lock window in units of 16 clk_half cycles (0 acts as 1) |
| | | 3:0 | 1 | lock tolerance in counts |
| 0x5 | CALCOUNT | 7:0 | 0 | last calibration count (Ibias or band step), saturating at 255 |

Unused bits and addresses read 0. The register block leaves reset on the second reg_clk edge after
`rst_n` rises, so the first write that counts is the one sampled on the third edge. A bench that writes
at once after reset loses its write.

CTRL and LOCKCFG read back the reg_clk registers at once. IBIAS, BAND, CALCOUNT and STATUS read the
status word, which follows the logic within six cycles of each clock and keeps its last values while
clk_half is stopped. A write is sent on the reg_clk edge after it is sampled and reaches the
sequencer on the third clk_half edge after that. The restart pulse follows one clk_half cycle later,
and an overridden code reaches its pins three clk_half cycles after its field. With the reference
stopped the fields wait in the register block, and a restart written then acts after the reference
returns, while `ref_lost` is still high, so the sequence starts again from IBIAS_CAL instead of
resuming in ACQUIRE.

| Code | State | Blocks on (besides the prescaler) |
|---|---|---|
| 0 | IBIAS_CAL | force |
| 1 | BAND_SEARCH | vco, force |
| 2 | ACQUIRE | vco, pump (force during the 20 cycles after a band step) |
| 3 | LOCKED | vco, pump, guard, sel_pll |
| 4 | CAL_FAIL | force |
| 5 | STANDBY | force (disabled or bypass mode after calibration) |
| 6 | REF_WAIT | vco if the loss came in ACQUIRE or LOCKED, otherwise force |

Benches can read the state name with `control.state_name()`, a function that the logic never calls.

## Start-up sequence

Reset leaves everything off but the prescaler, with Ibias at code 16, so fb2 runs from the start. After
reset the sequencer always calibrates Ibias first, whatever the mode. The times below come from the
logic bench (`cold_start_191`, `_195` and `_199` on the model, see Results).

| Step | Work | clk_half cycles | Time |
|---|---|---|---|
| IBIAS_CAL | five-bit binary search and one more count, each 8 settling and 32 counting cycles at the pins | about 300 | 3.1 to 3.2 us |
| BAND_SEARCH | four-bit binary search with vctrl at mid-rail, each 16 settling and 64 counting cycles | about 360 | 3.7 to 3.8 us |
| ACQUIRE | 50 cycles with the loop closed, then a look at hi and lo (70 more for each band step) | 50 | 0.5 us |
| LOCKED | four lock windows of 64 cycles within one count raise lock | about 290 | 2.9 us |

LOCKED was reached 7.5 to 7.8 us after reset release and lock rose 10.2 to 10.6 us after it, with no
band step, in the model's cold starts at 191, 195 and 199 MHz. Each band step in ACQUIRE adds 0.7 us.
The fourth step of the band search, which the three-bit bank did not need, takes about 90 cycles.
The codes reach the pins three clk_half cycles after the sequencer sets them (see the watchdog below),
and the settling counts include that delay. A count comes back about five cycles after its window
closes.

### Ibias calibration

The target is fb equal to the reference, a count of 64 in 32 clk_half cycles. The search keeps a bit
while the count is below 64 and above zero. A count of zero (a dead code, or no result at all) is taken
as too fast, so a dead region above the target sends the search down instead of up. The search ends on
code c, the highest code that read slow, and one of c and c + 1 has already been counted by its last
step. The other one is counted next (30 is counted instead of 32 when every code reads slow), and the
code nearer to 64 is kept, the upper one on a tie. It fits if it is within half the measured step
between the two codes plus one count. The step is capped at four counts so that a dead neighbour
cannot widen the test. For example, with code 15 reading 63 and code 16 reading 65, code 16 is kept
and the tolerance is (2 + 1) / 2 + 1 = 2 counts. A code that does not fit ends in CAL_FAIL.

With no result within 16 clk_half cycles of a window's end, the count is zero. A stopped divider then
ends in CAL_FAIL after about 3.9 us. With the Ibias override set, IBIAS_CAL makes one count of the
forced code (for CALCOUNT) and goes on without the fit test.

### Band search and acquisition

The band search starts at band 8 (binary 1000) and keeps a bit while fb counts at least 128 in 64
cycles, so after four steps it ends on the slowest band that is still fast enough at mid-rail. ACQUIRE
then releases force and enables the pump. After 50 cycles, hi steps the band down by one (faster) and
lo steps it up by one, vctrl is forced back to mid-rail for 20 cycles and ACQUIRE starts again. A
third out-of-window result, or a step past band 0 or 15, ends in CAL_FAIL. With neither comparator
set the sequencer enters LOCKED. With the band override set, the band search is skipped and ACQUIRE
never steps.

In LOCKED the lock detector counts fb over back-to-back LOCKCFG windows. Four windows in a row within
the tolerance of twice the window length raise lock, and one window outside drops it.

## Reference loss

The watchdog counts fb2 cycles between edges of clk_half (both edges, so one a reference period) seen
through a two-flop synchroniser. It measures the mean gap over eight periods and raises `ref_loss` when
a gap exceeds the rounded-up mean plus one cycle (at least 3). The limit therefore follows the rate of
whatever code or band is in use, and so does the detection time.

| fb2 | Limit (cycles) | ref_loss after the last edge at 199 MHz |
|---|---|---|
| 184 MHz (code 0 at the slowest corner, stand-in) | 3 | 6.5 periods |
| 200 MHz (code 0, model) | 3 | 5.7 periods |
| 412 MHz (code 16, stand-in) | 4 | 3.1 periods |
| 575 MHz (code 31, model) | 5 | 2.6 periods |
| 625 MHz (fastest code, stand-in) | 5 | 2.5 periods |

A code, band or vco_on change raises `rate_hold` before the new code reaches the pins and keeps it up
for two cycles after. The watchdog holds its widest limit of 7 cycles meanwhile and then measures two
periods before it returns to eight. Within that short span a loss can take up to 11 periods at 184 MHz.
The measurement and the new limit trail the edges by a few fb2 cycles, which keeps the fb2 paths short,
while the gap counter and the flag act on each edge in the cycle it is seen.

`ref_loss` drops `pump_en` and `lock` at once and freezes the band pins. clk_half stops with the
reference, so the sequencer only acts when the reference returns. It then waits in REF_WAIT until the
flag clears (16 good periods in a row), discarding any open count. A loss in ACQUIRE or LOCKED keeps
the codes and runs ACQUIRE again, any other restarts from IBIAS_CAL. A loss in CAL_FAIL stays there.

## Modes

| Mode | After calibration | Output |
|---|---|---|
| 00 disabled | STANDBY, prescaler free-running at the calibrated code | low |
| 01 locked | BAND_SEARCH, ACQUIRE, LOCKED; from STANDBY, IBIAS_CAL first | clk4 once LOCKED is reached |
| 10 bypass | STANDBY, as disabled | the reference |

The mode pins are synchronised on clk_half and taken once two samples agree. Leaving 01 drops vco_en,
pump and sel_pll and enters STANDBY, and entering 01 from STANDBY calibrates Ibias again (about 3 us)
before the band search, because the divider's free-running table moves with temperature while the
part idles (design review D2).
`sel_ref` rises only once the gate reports `pll_on` low, and `sel_pll` only once `ref_on` is low.
`vco_en` stays high while `pll_on` is high, so the oscillator never stops before the gate has closed.
CAL_FAIL is left only by a restart or a reset.

While `ref_loss` is high the mode pins also act through the fb2 domain: they can take `sel_pll` or
`sel_ref` away, but not set them, so the output can still be switched off during an outage.

## Verification

The testbench in `tb/` runs every case as its own Icarus simulation and prints one verdict a case.
`python3 tb/run.py` compiles both testbenches, runs every case with a bound on its simulated time and
prints `failures` and `cases` for signoff (bench `logic`). Logs go to `build/logic/tb/` or to
`$SIGNOFF_DIR/tb/`. `python3 tb/run.py --full` also runs every shared case on the model, and
`--params PATH` gives the model another parameter file.

Two testbenches share the cases in `tb/scenarios.svh`. `tb_model` wraps the real-number model
(`model/trock.sv`) with the typical parameter file, `model/params/typical.txt` (or a local copy in
`build/logic/typical.txt` until that file is committed). `tb_plant` drives `trock_ctrl` from a
bench-side stand-in (`tb/plant.sv`) whose divider table, bands and fb rates can be set to misbehave.
Every shared case runs on the stand-in. To stay within a CPU minute, the default run keeps
loss_ibias_cal, loss_band_search, loss_to_bypass, loss_code16, the four resets in the middle of a
step and the register cases other than registers_loss_97 off the model. The benches run reg_clk at
50 MHz unless a case sets another rate, and drive the register port on its falling edge.

Every case checks, at every clk_half edge from the moment reset is applied, that no output of `trock_ctrl` (and of `trock`)
is unknown or floating, that the two gate branches are never both selected, that the pump is never on
with `ref_loss` or `force`, and that the band never moves while `ref_loss` is high. Model cases also
fail on any rule violation that the model counts.

| Case | Testbench | Checks |
|---|---|---|
| reset_unknowns | both | 3 us after reset with every input driven |
| cold_start_191, _195, _199 | both | lock flag within 16 us, fb within 100 ppm of the reference |
| loss_ibias_cal, loss_band_search | stand-in | flag, pump off, band frozen, restart from IBIAS_CAL, lock again |
| loss_acquire, loss_locked | both | flag, pump off, band frozen, ACQUIRE again with the codes kept, lock again |
| loss_disabled, loss_bypass | both | flag, return to STANDBY, select restored |
| loss_to_disabled, loss_to_bypass | both (to_bypass on the stand-in) | mode changed during the outage takes the output away through fb2 |
| loss_code0, _16, _31 | both (16 on the stand-in) | ref_loss within 8 periods at 199 MHz with the code forced, four stop phases on the stand-in and two on the model |
| mode_changes | both | all six mode changes, gate branches and oscillator |
| reset_in_ibias_cal, _band_search, _acquire, _locked | stand-in | reset values, lock again |
| calibration_199_phase0 to 3, calibration_191_phase0 and 1 | stand-in | code 16 at +0.75 % and code 15 at -2.2 %, window phase varied, code 16 kept |
| no_code_fits_slow, no_code_fits_fast | stand-in | CAL_FAIL with the oscillator off |
| fb_stopped | stand-in | CAL_FAIL within 6 us with no fb at all |
| dead_codes_high, dead_codes_above_target | stand-in | a fit near the target or CAL_FAIL |
| no_band_fits_slow, no_band_fits_fast | stand-in | every band too slow or too fast, CAL_FAIL with the pump off on band 0 or band 15 |
| fb_plus_1pct, fb_minus_1pct, fb_312mhz | stand-in | every count within one of its expected value |
| fb2_fastest_191 | stand-in | no ref_loss with fb2 at 625 MHz and the reference at 191 MHz |
| code_jumps_191 | stand-in | no ref_loss through twelve override jumps between codes 0 and 31 |
| no_reference | stand-in | ref_loss from fb2 alone with no reference after reset |
| loss_cal_fail | stand-in | flag and release in CAL_FAIL, which is kept |
| registers | stand-in | reset values, read-back, overrides at the pins (band 11 from a write of 0xfb), STATUS and CALCOUNT |
| restart_after_cal_fail | stand-in | the restart bit leaves CAL_FAIL and the sequence locks |
| standby_recalibration | stand-in | the free-running table moves by four codes in STANDBY; mode 01 then runs IBIAS_CAL and locks at the new code (D2) |
| lock_watch | stand-in | a 3 % frequency error in LOCKED drops lock, which returns after it |
| acquire_band_step | stand-in | bands 180 MHz apart, the search ends on band 7, one step in ACQUIRE, lock on band 8 |
| loss_flapping | stand-in | three short returns of the reference keep the flag up and the band frozen, then lock |
| registers_loss_10, _97, _200 | both (97 on the model, the others on the stand-in) | reg_clk at 10, 97 and 200 MHz: STATUS reads ref_loss with the reference stopped, four writes read back at once and reach neither the sequencer nor the pins until the reference returns, then every register reads its written value or the code at the pins |
| restart_in_loss | stand-in | reg_clk at 10 MHz: a restart written during a loss in LOCKED does nothing while clk_half is stopped, then exactly one restart pulse takes the sequence to IBIAS_CAL and it locks again; STATUS 0x83, 0x43 and 0x83 |
| reset_in_write | stand-in | reg_clk at 200 MHz: reset falls a quarter period into a write of 0x0f to CTRL; every register reads its reset value, no restart reaches the sequencer, and the first write after release reaches clk_half |

For simulation, apply reset after time 0 (drive `rst_n` high, then low), because an asynchronous reset
only acts on its edge in an event simulator. A clock domain whose clock never runs otherwise stays
unknown.

## Results

The committed `model/params/typical.txt` is the sixteen-band set from the `model` bench at tt of the
clean-clone CI run of ac93350 (schematic, divide-by-4 extracted). With it, `python3 tb/run.py` gave
`failures = 0` and `cases = 58`, with 34 s of simulator CPU. The model's cold starts locked in bands
8, 6 and 4 at 191, 195 and 199 MHz. `python3 tb/run.py --full` gave `failures = 0` and `cases = 66`,
with 51 s of simulator CPU. Its model cases
include `loss_to_disabled` and `loss_to_bypass`, which stop the reference right after lock rises and
had failed in an earlier full run, where the model's window rule fired on the last dn pulse before
ref_loss. Before that set existed, a sixteen-band set split from the eight-band one in 1/f² gave the
same counts, with the cold starts in bands 10, 8 and 5. With the register port on reg_clk and its
five cases added, `python3 tb/run.py` gave `failures = 0` and `cases = 64` with 33 s of simulator CPU,
and `--full` gave `failures = 0` and `cases = 76` with 59 s.

Without the STANDBY recalibration (the sequencer of commit a89a9fe), the case
standby_recalibration fails twice: the sequencer goes from STANDBY straight to BAND_SEARCH and locks
at code 16.

The stand-in cases test the logic alone and say nothing about the analog blocks. The fault in
`tests/faults/logic_farther_code.patch` (the nearer-code test reversed) makes nine stand-in cases fail
on the four-bit tree, as it did on the three-bit one: four of the six calibration cases,
dead_codes_above_target, loss_band_search, loss_locked, loss_disabled and loss_bypass. The fault in
`tests/faults/logic_restart_level.patch` takes the restart as the level of its toggle, which holds
the sequencer in IBIAS_CAL after the first restart, and makes restart_in_loss and
restart_after_cal_fail fail.
