# The whole transistor loop

`make loop-full` runs the loop with every analog block as transistors, as the specification describes
the lock check before its two-run form, with the divide-by-4 extracted from its drawn layout
(`benches/loop_full.toml` takes its layout with `parasitics = "c"`, as `signoff/trock.toml` does). It
presets the band, the Ibias code and vctrl from short block runs, starts from the settled chain
(`doc/notes/loop-settled-start.md`) with the reference at exactly 195 MHz and a 150 ps phase step, and
runs 150 reference cycles, about 3.5 R·C1. CI does not run it, because it takes about two CPU hours a
corner.

## Results

Each figure below comes from one run of `signoff sim benches/loop_full.toml loop --corner CORNER
--out build/loop_full/CORNER` on commit 11db73c (schematic, divide-by-4 extracted). The three corners
ran side by side, beside one clean-clone CI run for their first hour. `signoff sim` ends each with
exit 1, because the whole loop prints no `model_error_pct`, which only the CI bench's comparison gives.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| preset's frequency error | | -3,523 ppm | -3,292 ppm | -2,441 ppm |
| largest phase error, last 20 cycles | at most 50 ps | 19.2 ps | 10.9 ps | 4.4 ps |
| mean phase error, last 20 cycles | | 18.0 ps | 9.6 ps | 4.0 ps |
| phase error at cycles 20, 80 and 150 | | 141.9, 33.2, 16.9 ps | 66.8, 21.1, 8.4 ps | 26.6, 7.6, 3.5 ps |
| count error | 0 | 0 | 0 | 0 |
| share of the step removed in 10 cycles | | -16.0 % | 20.4 % | 59.5 % |
| power, last 5 cycles | at most 36 mW at tt | 8.92 mW | 6.99 mW | 11.24 mW |
| vctrl, preset and mean over the last cycle | | 0.6900, 0.7640 V | 0.6213, 0.6624 V | 0.5469, 0.5808 V |
| CPU time (user), wall | | 116.5 min, 138 min | 112.2 min, 134 min | 124.8 min, 147 min |

At every corner the error is still falling at the end, by about 1.2, 1.3 and 0.4 ps every 10 cycles
at tt, ss_hot and ff_cold. The share removed in ten cycles is low or negative because the loop starts
from the preset with the frequency error above, not in lock, and at tt the first ten cycles go to that
error (the error peaks at 177 ps). The row `lock_correction` reads the CI bench's transistor run, which
starts in lock.

A first try of these runs stopped at the bench's 90 minutes at every corner, on the preset of the
commit before, which counted the free-running divider at the oscillator's 3.2 ps step. The bench's
time-out is now 300 minutes.

`doc/lock_transient.png` shows the tt run beside the settling run of the CI bench at tt from the
clean-clone CI run of 16f31a6 (`build/signoff/trock/spec/loop/tt/settling_errors.txt` there), both with
the divide-by-4 extracted in the transistor blocks. It is made by `benches/plot_lock.py` from the two
runs' error tables (`full_errors.txt` and `settling_errors.txt`, which `benches/pll.py` writes).
vctrl carries a ripple of about ±35 mV at twice the oscillator frequency from the varactors, so each
point is a mean over one reference cycle.

## Against the schematic divider and the two-run form

With the schematic divider, before it was drawn, the same runs ended at 3.9, 0.7 and 11.7 ps (largest
of the last 20 cycles) at tt, ss_hot and ff_cold, with presets 3,204, 1,995 and 2,944 ppm slow, and
took 53 to 61 CPU minutes a corner. The drawn divider doubles that time. At tt the whole loop now ends
at 18 ps mean, against 26.4 ps (`static_error_ps`) in the settling run of the CI bench, whose
stand-in oscillator leaves out the current that the varactors exchange with vctrl. The mean vctrl over
the last cycle (0.7640, 0.6624 and 0.5808 V) lies 2, 3 and 10 mV above where the CI bench's
transistor run is started from its tuning points near the lock (0.7619, 0.6590 and 0.5711 V in the CI
run of 16f31a6), and at ff_cold the whole loop is still moving.
