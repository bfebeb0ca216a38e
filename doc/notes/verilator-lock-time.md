# Model: later lock in Verilator

Built with Verilator 5.046 (`--binary --timing`), the cold start at 195 MHz with the typical parameters
locked in band 6 after 7.503 us, where Icarus 13 locked in band 7 after 7.216 us (window phase 0, tree
of ac93350), 28 clk_half cycles later. We printed band, code, vctrl and every clk4 and fb edge from both
builds and compared them edge by edge. They parted in four places, three of them at time 0.

## Causes and fixes

| Cause | Effect in Verilator | Fix |
|---|---|---|
| The pump filter scaled time as `$realtime * 1e-12`. Verilator 5.046 truncates `$realtime` to whole time units when it is multiplied (1234.567 ps reads as 1234 ps), while a plain read or a division is exact. | Every filter step began and ended up to 1 ps early, so each pump pulse moved vctrl by the wrong charge. fb parted from Icarus by 0.1 ps from the first pulse of ACQUIRE, and the lock time moved by up to 40 ns. | `model/pump_filter.sv` takes `$realtime` into a `realtime` variable first, as the other blocks already did. |
| At window phase 0 the bench raises ref_in at time 0, before the reference buffer's process had reached its event control. | The first reference edge was lost, so clk_half ran in the opposite phase, one reference period off. | `model/refdiv2.sv` schedules ref_buf from ref_in's level before its first wait. |
| Verilator runs a block with a plain event list, such as `always @(ring_tick)`, once at time 0. | The divider's output toggled at time 0, so clk4 started inverted. | `model/div4.sv` toggles only on a tick that differs from the last one it saw. |
| Verilator starts every variable at 0, so a reset held low from time 0 has no falling edge, and neither do the outputs of the logic's reset synchronisers. The flops take the reset at their first clock edge. | ibias read 0 until the first clk_half edge, and the free-running divider ran at 1.05 GHz in place of 1.52 GHz for that time. fb moved by 39 ps at window phase 0, and at other phases the calibration could end on another code (16 against 18 at 199 MHz, phase 0.81). | `model/trock.sv` gives the divider the logic's reset code 16 in place of that 0 until clk_half has run one cycle. In Icarus ibias is already 16 then. |

The loss and mode-change scenarios also never ended in Verilator, because a `disable` of the enclosing
named fork from inside one of its branches does not return there. `model/tb_trock.sv` now waits with
`join_any` and `disable fork`. Note also that Verilator reads a comment whose first word is `verilator`
as a directive and stops on it, so no comment in the model begins with that word.

Two other fixes were tried and dropped. `--x-initial-edge` in 5.046 gives every variable both a rising
and a falling edge at time 0, so clk_half toggled at once. Declaring the bench's rst_n low (no X-to-0
step) made Icarus also take the reset at the first clock edge and the two simulators agreed, but it
changed the Icarus results at other phases (199 MHz, phase 0.81: code 18 to 16, lock 7.076 to 6.935 us).

## Results

Cold start at 195 MHz, window phase 0, `model/params/typical.txt`:

| Tree | Icarus 13 | Verilator 5.046 |
|---|---|---|
| ac93350 | 7.215531821 us, band 7, code 16, no breach | 7.502711659 us, band 6, code 16, no breach |
| with the fixes | 7.215531821 us, band 7, code 16, no breach | 7.215531821 us, band 7, code 16, no breach |

Scratch runs through `model/runner.py` of nine cold starts (191, 195 and 199 MHz at window phases 0,
0.37 and 0.81), a cold start with band and code held, 18 loss cases, two mode-change runs, four phase
steps and a force settling run gave the same results in both simulators to the last printed digit, and
the Icarus results equal those of ac93350.

`tests/test_model_runner.py` builds the model once in Verilator (about 24 CPU seconds, 13 s with
`-j 2`) and compares two cold starts and a loss in lock with Icarus. A cold start runs in 0.3 s there
against about 4 s in Icarus. The cold start at 195 MHz and phase 0 is the case above, and the one at
199 MHz and phase 0.81 has its first clk_half edge 4.2 ns after time 0. With any one of the four fixes
taken back, one of the two fails. The file's Verilator cases add about 23 CPU seconds to `make test`.
The model bench of `signoff/trock.toml` was not rerun, since its scenarios are those above and Icarus
gives the same results.
