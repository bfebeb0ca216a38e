# CPU time of the transistor loop

The loop bench (`benches/pll.py loop`) runs the whole transistor deck: 503 MOSFETs in the twelve
blocks, with the coil, the rppd resistors and the MIM capacitors. Every run uses a maximum step of
3.2 ps, 50 steps per oscillator cycle, and in the full transistor deck ngspice stays at that step for
almost the whole run (3.0 ps on average in a 320 ns run at 3.0 ps). A run is 42 ns open loop to place
the reference, then 360 ns with the loop closed from about 28 ns on.

| Corner | CPU time | Made by |
|---|---|---|
| tt | 22.6 min | `signoff sim signoff/trock.toml loop --corner tt`, three corners side by side |
| ss_hot | 20.7 min | the same, `--corner ss_hot` |
| ff_cold | 24.0 min | the same, `--corner ff_cold` |

About 4 minutes of each is the preset: the band search, the oscillator gain, the Ibias search on the
free-running divider, the pump current and the .ac run on vctrl. The plan's budget was 25 minutes a
corner with 300 MOSFETs and a 0.4 us run. The deck has 503 MOSFETs, so the closed-loop part was cut to
about 330 ns and the phase step to 150 ps, which settles within the 50 ps row over the last 20 cycles
at every corner. No corner needs more than 30 minutes, so the specification's two-run form is not
used, and the bench's `minutes` is 30.

Merging each group of eight single-finger rf varactors into one multi-finger device made the
oscillator three times faster to simulate (`doc/notes/vco-tuning.md`). Without that the loop would
not fit.
