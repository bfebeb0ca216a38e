# The whole transistor loop

`make loop-full` runs the loop with every analog block as transistors (schematic), as the
specification describes the lock check before its two-run form. It presets the band, the Ibias code
and vctrl from short block runs, starts from the settled chain (`doc/notes/loop-settled-start.md`) with
the reference at exactly 195 MHz and a 150 ps phase step, and runs 150 reference cycles, about 3.5 R·C1.
CI does not run it, because it takes close to an hour of CPU time a corner (`doc/notes/loop-cpu-time.md`).

## Results

Each figure below comes from one run of `signoff sim benches/loop_full.toml loop --corner CORNER
--out build/loop_full/CORNER` on the schematic, with the pump kept biased while disabled
(`doc/notes/cp-enable-settling.md`) and every other block as in the commit that brings this note.
The three runs went side by side.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| preset's frequency error | | -3,204 ppm | -1,995 ppm | -2,944 ppm |
| largest phase error, last 20 cycles | at most 50 ps | 3.9 ps | 0.7 ps | 11.7 ps |
| mean phase error, last 20 cycles | | 3.1 ps | 0.0 ps | 11.2 ps |
| count error | 0 | 0 | 0 | 0 |
| share of the step removed in 10 cycles | | 37.6 % | 57.0 % | 2.2 % |
| power, last 5 cycles | at most 36 mW at tt | 8.62 mW | 6.37 mW | 10.70 mW |
| vctrl, preset and mean over the last cycle | | 0.5325, 0.5711 V | 0.5377, 0.5584 V | 0.7148, 0.7844 V |
| CPU time | | 56.4 min | 52.8 min | 60.9 min |

The share removed in ten cycles is low here because the loop starts from the preset with the
frequency error above, not in lock, and at ff_cold the first ten cycles go to that error. The row
`lock_correction` reads the CI bench's transistor run, which starts in lock.

At tt the error falls from 150 ps to 41.8 ps at cycle 20 and 10.0 ps at cycle 80, and ends at 3.4 ps.
At ff_cold it is still 111 ps at cycle 20, 17.7 ps at cycle 80 and 11.4 ps at the end, falling by
about 0.3 ps every 10 cycles. `doc/lock_transient.png` shows the tt run beside the settling run of the
CI bench at tt, both from the schematic. It is made by `benches/plot_lock.py` from the two runs'
error tables (`full_errors.txt` and `settling_errors.txt`, which `benches/pll.py` writes). The vctrl
column of these whole-loop tables was written before it became a mean over each cycle, and was
recomputed from the runs' own waveforms (`full.txt`) with `loopmeas.cycle_means`. vctrl carries a
ripple of about ±35 mV at twice the oscillator frequency from the varactors, so a single sample says
little.

## Against the two-run form

The mean vctrl over the last cycle of the whole loop (0.5711, 0.5584 and 0.7844 V) is where the CI
bench's transistor run is started from its tuning points near the lock, 0.5655, 0.5579 and 0.7837 V
in the run of `doc/notes/model-agreement.md`. At ff_cold the whole loop is still moving, and its
static error of 11 ps holds about 0.4 uA against the pump. The settling run of the CI bench, with
fitted stand-ins for the oscillator and dividers, ends near 22 ps at tt where the whole loop ends at
3 ps. The stand-in leaves out every current that the varactors exchange with vctrl, and the pump must
cancel such a current with a phase offset (1 uA is about 34 ps). That this is the cause was not
checked. Both are well inside the 50 ps row.
