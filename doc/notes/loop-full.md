# The whole transistor loop

`make loop-full` runs the loop with every analog block as transistors (503 MOSFETs, schematic), as the
specification describes the lock check before its two-run form. It presets the band, the Ibias code
and vctrl from short block runs, starts from the settled chain (`doc/notes/loop-settled-start.md`) with
the reference at exactly 195 MHz and a 150 ps phase step, and runs 150 reference cycles, about 3.5 R·C1.
CI does not run it, because it takes close to an hour of CPU time a corner (`doc/notes/loop-cpu-time.md`).

## Results

Each figure below comes from one run of `signoff sim benches/loop_full.toml loop --corner CORNER` on
the schematic. Both runs stopped at the last step, the power figure, because its window ended a rounding
error past the last time point. That is mended in `benches/pll.py`, and the figures were read from the
runs' own waveforms (`full.txt`) with the same measurements in `benches/loopmeas.py`. Each run took
the blocks as they stood when it started, so the tt run has the DC-coupled converter and the ss_hot run
the AC-coupled one before it, and neither has the changes made to the blocks since.

| Figure | Limit | tt | ss_hot |
|---|---|---|---|
| largest phase error, last 20 cycles | at most 50 ps | 1.3 ps | 10.0 ps |
| mean phase error, last 20 cycles | | -0.7 ps | -8.6 ps |
| count error | 0 | 0 | 0 |
| share of the step removed in 10 cycles | at least 10 % | 76.7 % | 69.1 % |
| power, last 5 cycles | at most 36 mW at tt | 7.30 mW | 4.73 mW |
| vctrl, preset and end | | 0.5287 V, 0.5116 V | 0.4968 V, 0.4767 V |
| CPU time | | about 60 min | about 57 min |

The CPU times are the loop deck's ngspice process time, read while it ran, plus about 5.5 minutes of
preset and settled chain. The ff_cold run was not made in the time available.

At tt the error falls from 150 ps to -41 ps at cycle 20 and then decays with about R·C1 to under 1.5 ps.
`doc/lock_transient.png` shows it beside the settling run of the CI bench at tt, both from the schematic.
It is made by `benches/plot_lock.py` from the two runs' error tables (`full_errors.txt`, read from
this run's waveform as above, and `settling_errors.txt`, which the `loop` bench writes). At ss_hot the undershoot is deeper (-69 ps at cycle 30), because the preset
there was further off in frequency (vctrl moved 20 mV at 518 MHz/V, about 1,700 ppm), and the error is
still falling by about 1.4 ps every 10 cycles at the end.

Note that these two runs printed a `frequency_error_ppm` of 3,010 and 4,283 from a settled chain that
still lacked the tank's wire loads. The lock voltages above put the preset's true error near +1,150 ppm
at tt and +1,700 ppm at ss_hot.

## Against the two-run form

The settling run of the CI bench, with the oscillator and dividers as fitted stand-ins, ends at
18.5 ps static error at tt, where the whole loop ends at -0.7 ps. The stand-in leaves out every DC
current that the varactors exchange with vctrl, and the pump must cancel such a current with a phase
offset (1 uA is about 34 ps). That this is the cause was not checked. Both ends are well inside the
50 ps row.

The transistor run of the CI bench starts at the lock voltage that the settled chain's tuning points
give, 0.5331 V at tt and 0.4861 V at ss_hot, where the whole loop settles at 0.5116 V and 0.4767 V.
The chain and the loop deck hold the same oscillator, divider, wire loads and filter, and the
difference was not traced in the time available. In the transistor run the error first holds or grows
for two to four cycles before it falls, where the model's falls from the first cycle, and that lag is
most of the model error at ss_hot.
