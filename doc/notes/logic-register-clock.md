# logic: register port on a bus clock

The register block ran on clk_half, the reference halved inside the IP. clk_half is not a pin of
`trock`, so an integrator had no clock to time a write against, and it stops with the reference, so a
write during a loss was never sampled (design review D5).

The registers now run on `reg_clk`, a pin for the integrator's bus clock at 10 to 200 MHz, with a reset
synchroniser of their own. We keep the register map and reset values. After each write the writable
fields go to clk_half as one held word with a toggled request (`rtl/ctrl_handshake.sv`), and the held
word stays still until the acknowledge is back, so the sequencer never sees half of a code. The restart
bit rides in the word as a toggle. A restart written while a transfer is under way waits for the next
one, because two toggles inside one transfer would cancel. The status word comes back the same way in a
loop, and STATUS's ref_loss bit has its own two-flop synchroniser from `ref_lost`, which rises at once
with `ref_loss` while clk_half is stopped.

A restart written during a loss reaches clk_half in the first cycles after the reference returns,
while `ref_lost` is still high. The sequencer takes it, drops to IBIAS_CAL, and REF_WAIT then resumes
there instead of in ACQUIRE, which is what a restart asks for.

The first run of the new logic cases failed `restart_in_loss`: the status word was declared one bit
short, so its top bit, lock, was cut and STATUS read 0x03 in LOCKED. With the width fixed, `python3
tb/run.py` gave 0 failures in 64 cases (33 s of simulator CPU) and `--full` 0 in 76 (59 s). A scratch bench
around `trock_ctrl`, not committed, wrote LOCKCFG 60 times at each of 10, 97 and 200 MHz at varied
phases. The fields changed one reg_clk cycle and 2.01 to 2.99 clk_half cycles after the sampling edge,
and a change of state reached the reg_clk copy within 508, 82 and 55 ns.

The flow bench at tt (`signoff sim signoff/trock.toml flow --corner tt`) met its rows with 0
violations, setup +0.0632 ns and hold +0.0875 ns at the slow and fast corners. The tightest reg_clk
path, `reg_addr` to `reg_rdata` through the read multiplexer, has 0.43 ns of its 2 ns at the slow corner.
The run took 4 min 17 s (6.0 CPU minutes) on two threads, against 3 min 56 s (4.9 CPU minutes) for
`flow/run.sh` on the parent commit on the same machine, which gave its committed +0.0608 and +0.0929 ns.
A model cold start at 195 MHz (`model/runner.py`, typical set) locked at code 16 in band 7 after
7.484 us with no rule breach, the same as before the change. With band 7 and code 15 written through
the registers, as the cross-temperature cases write them, it locked after 1.110 us against 1.161 us
before, so those cases' figures can move a little. The whole model bench and CI were not run.
