# Crossings of the specification's ranges

The sign-off corners move devices and passives together: slow devices at the hot end with worst-case
passives (ss_hot) and fast devices at the cold end with best-case passives (ff_cold). The
specification's ranges also allow the other pairings, so before the corners count as closed we run
each block's shortest bench once at four crossings. `make crossings` does this outside CI, because
its configuration `benches/crossings.toml` lies outside `signoff/`.

| Corner | Devices | Supply | Temperature | Passives (res, cap, hbt) | Crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | wcs | slow and cold |
| ff_hot_lv | ff | 1.14 V | 125 °C | bcs | fast and hot at low supply |
| ss_bcs | ss | 1.14 V | 125 °C | bcs | slow devices against fast passives |
| ff_wcs | ff | 1.26 V | -40 °C | wcs | fast devices against slow passives |

These are ordinary kit corners, so they need no `unlike_kit`. The configuration includes the locked
limits and repeats the project rows of `signoff/trock.toml` that its benches feed, so `signoff sim`
judges every figure against the same row's limit at the crossing.

## Benches

| Block | Bench | Notes |
|---|---|---|
| vco | `vco` | loaded by the extracted divide-by-4 |
| div4 | `div4` | extracted layout, with the schematic div4_ctrl |
| div4_ctrl | `div4_ctrl` | |
| bias, pfd, cp, lpf | `pfd_cp` | seven copies of bias, detector, pump and filter |
| refdiv2 | `refdiv2` | |
| vwin | `vwin` | the window-threshold sweep of the model's parameter runs (`Bench.window_thresholds` in `benches/blocks.py`), as a command |
| c2c | `c2c` | driven by the extracted divide-by-4 |
| div8 | `div8` | |
| outgate | `outgate` | the shorter of its two benches |

The chain bench runs as well, since the count path from the free-running divider through c2c and
div8 has no shorter bench. The loop, model, pump and output benches are left out. The rows judged
here are `vco_fmin`, `vco_fmax`, `vco_overlap`, `vco_swing`, `div4_fmin`, `div4_fmax`,
`div4_ctrl_tracking`, `chain_miscount`, `div4_dac_span`, `outgate_pulse` and `outgate_restart`. Note
that signoff calls every row "met on the schematic" when any cell of its bench is a schematic. In
the div4, c2c and vco benches the divider itself is the extracted layout.

## Running

`make crossings` makes the GDS (`make layout`) and then runs `benches/crossings.sh`. The script runs
the 40 bench and corner pairs two at a time, each with its own `--out build/crossings/CORNER/BENCH`,
and goes on past a failing run. Because signoff empties its `--out` folder, the script keeps the log
of each run (`BENCH.log`) and its exit status and CPU time (`BENCH.run`) beside it. It records the
commit and a fingerprint of the tracked changes and the GDS before and after the runs.
`benches/crossings_table.py` then rewrites everything below the marker line at the end of this note.
The target exits non-zero when a run failed, a row was missed, a log could not be read, or the tree
changed while the benches ran.

The whole set took 57 to 83 CPU minutes and 35 to 45 minutes on two cores of a shared machine. Each
bench's `minutes` in `benches/crossings.toml` is at least 2.5 times the longest CPU time it took at
these corners.

## Findings

The divide-by-4, its DAC, the oscillator's capacitance and the div4 bench changed while these runs
were made, so three runs hold three states of the design. The first ran commit e3cff73 with the
divider as drawn there, although its last runs at ff_wcs already took some of the changes below. In
the second the wider clocked tails, the DAC base of 18 units and a 20 fF fixed tank capacitor came
in during the run. The third ran commit 552a50a (no fixed tank capacitor) with uncommitted changes
to the div4 bench, which now also divides at each temperature extreme with the code calibrated at
the other, and its table stands at the end. The fingerprint shows that the tree changed during the
second and the third run as well. Every figure is from the schematic, with the divide-by-4 from its
extracted layout (C only).

| Finding | Corner | First run | Second run | Third run |
|---|---|---|---|---|
| `pfd_cp` finds no operating point | ss_cold | yes | yes | yes |
| `vco_fmin`, at most 6.112 GHz | ss_bcs | 6.092 | **6.123** | **6.125** |
| band 0 at 3vdd/4, `vco_fmax` at least 6.368 GHz | ff_wcs | **6.271** | 6.480 | 6.456 |
| `vco` withholds its figures | ff_wcs | yes | yes | yes |
| `div4_fmax`, at least 6.7 GHz | ss_cold | **6.42** | 6.9 | **6.6** |
| `div4_fmax`, at least 6.7 GHz | ss_bcs | 6.8 | 7.1 | **6.3** (code from -40 °C) |
| `c2c` gives no clk4 | ff_hot_lv | no | yes | yes |
| `div8` slips one count at 2.7 GHz (`ratio_c` 11.06) | ss_bcs | yes | yes | yes |
| `div4_ctrl_tracking`, at most 10 % | every crossing | met except at ff_wcs | **missed** | **missed** |

### Detector and pump at ss_cold

The `pfd_cp` bench gave no figures at ss_cold, because ngspice found no operating point: dynamic
and true gmin stepping and source stepping all failed, and the transient fallback stopped with a time
step too small. The cause was the detectors' flops, each of which holds either state through its
keeper (`doc/notes/pfd-cp-cold-operating-point.md`). The deck now starts every flop reset with an
`.ic`, and the bench finds its operating point by dynamic gmin stepping at every crossing and every
sign-off corner. An earlier proposal, `rshunt=1e10` in the deck's `.options`, converged at ss_cold
but sent tt to the transient fallback, which ignores the deck's `.ic` on the filters. No block stops
working here.

The pump's Icp R is 2.63 V at ff_wcs against 2.22 to 2.33 V at the other crossings. That is no
crossing effect, because Icp follows vdd/Rb and ff_wcs has the high supply. In scratch operating
points of the bias cell alone, ib_cp is 24.8 uA at ff_wcs, 30.0 uA at ff_cold and 25.3 uA at ss_bcs,
so ff_cold, with the same supply and a smaller R, gives about the same product.

### Oscillator at the passive crossings

The MOS varactor and junctions and the MIM bank pull the tank in opposite directions at the sign-off
corners, but the same way at the passive crossings. ss_bcs is therefore the tank's fast extreme and
ff_wcs its slow one, and both lie outside the sign-off corners. The bank spans about 16 % of
frequency from band 7 at vdd/4 to band 0 at 3vdd/4, while the two crossings move the whole bank by
12.6 % against each other. Covering the locked range of 6.112 to 6.368 GHz (4.2 %) at both needs
about 17.3 % with no margin, so the bank can be centred for one crossing or the other but not for
both with any margin. The first run missed at ff_wcs and the later two, with less fixed capacitance,
at ss_bcs.

We propose widening the bank's span to at least 18.5 % (for example a band step of 2.2 % with about
3.9 % of varactor range a band, the same ratio of range to step as now), and keeping the vco bench
at ss_bcs and ff_wcs as rows once it is met. The ff_wcs figures above were read from the bench's
table, because the bench withheld its figures there. Its counting window (0.8 to 2.2 ns) holds eight
rising crossings for every phase only above 5.71 GHz, and bands 6 and 7 run down to 5.4 GHz at
ff_wcs, so two points were reported as not oscillating although the neighbouring points swing 0.57 V
a side. A window ending at 2.5 ns would hold eight crossings down to 5.0 GHz.

### Divide-by-4

At ss_cold the drawn divider at its own calibrated code divides up to 6.6 GHz at vdd/4 and vdd/2 and
6.7 GHz at 3vdd/4 in the third run (code 9, free-running clk4 at 1.546 GHz). That is 1.067 times
four times its free-running frequency, where 6.7 GHz needs 1.083. Cold devices run the free ring
fast, so the calibration picks a low code there (16 at ss_bcs), and the range above the free-running
frequency is then narrow, while the divider still divides down to about 2.2 GHz, far below the row's
5.8 GHz. The second run met the row with code 11, so the margin is a few percent either way. A mend
belongs with the divider's redesign. One candidate is to calibrate the free-running frequency a few
percent above N times the reference, which moves the whole range up, since the row's lower end is
far from the divider's.

At ss_bcs the divider at its own code divides from 3.6 to 7.1 GHz. The third run's miss comes from
the bench's new temperature case, where the code calibrated at -40 °C (code 9) is used at 125 °C and
the divider reaches only 6.3 GHz. The same case at ff_wcs found no free-running frequency at code 16
at 125 °C. Both belong to the open item on calibration across temperature rather than to the
crossing.

In the second and third runs the `c2c` bench at ff_hot_lv gave no clk4. Within 2 ns of the start the
divider settles with both outputs of latches 1 and 3 at 0.2 to 0.4 V and both outputs of latches 2
and 4 near 1.15 V, and stays there (scratch copies of the third run's deck with the waveforms
written, 20 ns). This is the common-mode state of `doc/notes/chain-ring-start.md`. It is reached
from the balanced operating point with the 0.35 V clock running, at the bench's fixed code 16 and at
code 19, which the div4 bench calibrated at this corner. The div4 bench, which starts the ring from
an unbalanced state and drives 0.25 V a side, divides at the same corner, and which of the two
differences matters was not checked. The converter is not at fault, and the divider needs the way
out of this state that the open item on dead codes asks for.

### Divide-by-8 at ss_bcs

The `div8` bench clocks three copies of the converter and divide-by-8 at 0.75, 1.55 and 2.7 GHz. At
ss_bcs the 2.7 GHz copy counts 17 clocks between two fb edges once, 10 to 16 ns into the run, and
divides by exactly 8 after that, so `ratio_c` (taken over fb's second to fifth rise) reads 11.06.
The same design at ss_hot does not slip (scratch copy of the deck with wcs passives). While the
converter's duty loop settles, the clock's high time rises to 273 ps of a 368 ps period at ss_bcs,
which leaves a low phase of about 95 ps, against at most 252 ps high at ss_hot. We take it that the
faster RC of the loop at bcs passives overshoots further and the slow TSPC first stage misses the
short low phase, although we did not check the flop itself. No row reads this bench. The slip
matters only if the free-running chain reaches about 2.7 GHz at ss_bcs while the calibration counts,
which the chain bench (`chain_miscount`) at ss_bcs would show. It was not run here. If it slips
there, the mend is a converter duty loop that settles without that overshoot at bcs passives.

The chain bench has run in `make crossings` since 4a5a074. At ss_bcs on the tree of 3eb0889 it
counted all 32 codes at mid-rail and codes 0, 16 and 31 at both ends of the window with no miscount,
and the free-running clk4 spanned 1.25 to 2.10 GHz. The chain therefore never reaches the 2.7 GHz at
which the div8 bench's third copy slips, and with the loop locked clk4 is at most 1.592 GHz. The div8
bench at ss_bcs still reads `ratio_c` 11.05 on that tree. No row reads it, and the converter was left
as it is.

### Other blocks

The output gate meets both its rows at every crossing, with a shortest pulse of 307.6 to 310.6 ps
and a restart pulse of at least 830 ps. The reference divider divides by 2 everywhere with a buffer
delay of 91 to 154 ps. Where the converter runs, it gives 48.4 to 50.0 % duty after settling. The
window comparators have no row and were redesigned for taps at 3/8 and 5/8 of vdd during the third
run. The table shows an intermediate state of that change (0.60 and 0.30 vdd) at ss_cold and
ff_hot_lv and the new design (0.624 and 0.375 vdd) at ss_bcs and ff_wcs. In the first run the old
design switched at 0.699 to 0.700 and 0.300 to 0.301 vdd at every crossing.

### div4_ctrl bench

With the DAC base at 18 units, `div4_ctrl_tracking` is missed at every corner, the sign-off corners
too (17.1 % at tt, 12.3 % at ss_hot and 23.1 % at ff_cold in a run of this configuration). The
measured slope follows 1/R1, but the offset is the DAC current of 18 units where
`benches/div4_ctrl.sp` still expects 13 (`.param base = 13`), so the bench must follow the circuit.
In the first run the div4_ctrl run at ff_wcs already had the new base and missed with 22.6 %. A
scratch operating point of that deck with bcs resistors gave the same Idc within 1 %, so the
resistor corner is not the cause.

## Run on the replica-biased divider

The table below is the run of commit 85a61b1, with the divide-by-4's tails on the replica bias and
one tail source a clock phase (`doc/notes/div4-cross-temperature.md`), on a tree that stayed
unchanged while it ran. Every row is met at every crossing. Against the earlier runs:

- `vco_fmin` at ss_bcs reads 6.078 GHz, within the row, and the oscillator bench now gives its
  figures at ff_wcs (5.517 to 6.408 GHz, 59.4 % overlap), since its counting window runs to 2.5 ns.
  The bank's span is unchanged, so the margin at ss_bcs is 34 MHz and at ff_wcs 40 MHz.
- The divide-by-4 divides at every crossing, from 2.4 to 3.6 GHz up to 7.4 to 9.0 GHz at its own
  code and 7.0 to 9.3 GHz with the other extreme's code. At ss_cold the trim finds code 12, where
  the narrow tails on the clock's level found no running code at all.
- `c2c` gives clk4 at ff_hot_lv (47.7 % duty), where the earlier divider settled in its latched
  state.
- `div4_ctrl_tracking` is met at every crossing (2.7 to 6.1 %).
- `pfd_cp` still finds no operating point at ss_cold.
- The 2.7 GHz copy in the `div8` bench still slips one count at ss_bcs (`ratio_c` 11.05).

## Detector bench and count chain on 3eb0889

These runs were made one at a time with `signoff sim -j 1 benches/crossings.toml BENCH --corner
CORNER` on the tree of 3eb0889, where the `pfd_cp` deck starts its detectors' flops reset. They are
not in the generated table below, which still holds the run of 85a61b1.

| Figure | ss_cold | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| `pfd_cp.icp_up_ua` | 86.81 | 106.0 | 101.0 | 100.7 |
| `pfd_cp.icp_dn_ua` | 86.71 | 108.3 | 101.5 | 101.9 |
| `pfd_cp.icp_mismatch_pct` | 0.114 | -2.162 | -0.478 | -1.199 |
| `pfd_cp.rfilt_kohm` | 17.43 | 14.70 | 14.70 | 17.43 |
| `pfd_cp.icp_r_v` | 1.513 | 1.557 | 1.484 | 1.755 |
| `pfd_cp.dvctrl_lead_mv` | 1.226 | 1.627 | 1.612 | 1.294 |
| `pfd_cp.dvctrl_lag_mv` | -1.171 | -1.589 | -1.599 | -1.342 |
| `pfd_cp.pulse_up_ps` | 343.6 | 251.5 | 366.4 | 193.0 |
| `pfd_cp.pulse_dn_ps` | 355.1 | 253.5 | 373.8 | 197.5 |
| `pfd_cp.power_mw` | 0.631 | 0.873 | 0.814 | 0.836 |
| `pfd_cp` CPU (s) | 52.9 | 50.0 | 51.4 | 51.3 |

The chain bench at ss_bcs met `chain_miscount` (0) and `div4_dac_span` (9, with 9 codes wholly below
1.528 GHz and 20 wholly above 1.592 GHz) in 482.5 CPU seconds, and the div8 bench there took 31.5 CPU seconds. The other
benches were not run at the crossings on this tree.

## Results

<!-- generated by benches/crossings_table.py from the runs of make crossings; do not edit below -->

Runs of commit 85a61b1.

### Rows

| Row | Limit | ss_cold | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `vco_swing` | at least 0.25 V | 0.4667, met on the schematic | 0.4207, met on the schematic | 0.3328, met on the schematic | 0.5947, met on the schematic |
| `vco_fmin` | at most 6.112 GHz | 5.898, met on the schematic | 5.767, met on the schematic | 6.078, met on the schematic | 5.517, met on the schematic |
| `vco_fmax` | at least 6.368 GHz | 6.927, met on the schematic | 6.614, met on the schematic | 7.021, met on the schematic | 6.408, met on the schematic |
| `vco_overlap` | at least 20 % | 51.27, met on the schematic | 65.21, met on the schematic | 61.37, met on the schematic | 59.43, met on the schematic |
| `div4_fmin` | at most 5.8 GHz | 2.4, met on the schematic | 3.6, met on the schematic | 3.1, met on the schematic | 2.6, met on the schematic |
| `div4_fmax` | at least 6.7 GHz | 7.9, met on the schematic | 8.4, met on the schematic | 7.4, met on the schematic | 9, met on the schematic |
| `div4_ctrl_tracking` | at most 10 % | 5.046, met on the schematic | 3.831, met on the schematic | 2.706, met on the schematic | 6.112, met on the schematic |
| `outgate_restart` | at least 251 ps | 1125, met on the schematic | 1282, met on the schematic | 1535, met on the schematic | 830.3, met on the schematic |
| `outgate_pulse` | at least 251 ps | 310.6, met on the schematic | 308.5, met on the schematic | 307.6, met on the schematic | 310.5, met on the schematic |

### CPU time

CPU seconds of each run, signoff's extraction included.

| Bench | ss_cold | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| `vco` | 599 | 502 | 471 | 477 |
| `div4` | 551 | 591 | 578 | 501 |
| `div4_ctrl` | 1.7 | 1.6 | 1.7 | 1.5 |
| `pfd_cp` | 50 (failed) | 99 | 99 | 62 |
| `refdiv2` | 2.1 | 2.2 | 2.1 | 1.8 |
| `div8` | 46 | 53 | 46 | 40 |
| `c2c` | 176 | 199 | 192 | 142 |
| `vwin` | 2.0 | 2.2 | 2.0 | 2.1 |
| `outgate` | 72 | 75 | 79 | 67 |

The runs took 96.5 CPU minutes in all.

### Failed runs

- `pfd_cp` at ss_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/ss_cold/pfd_cp/spec/pfd_cp/ss_cold/run.log

### Figures

| Figure | ss_cold | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| `vco.fmin_ghz` | 5.898 | 5.767 | 6.078 | 5.517 |
| `vco.fmax_ghz` | 6.927 | 6.614 | 7.021 | 6.408 |
| `vco.overlap_pct` | 51.27 | 65.21 | 61.37 | 59.43 |
| `vco.gain_b0_mhz_per_v` | 464 | 549.3 | 551.3 | 506.6 |
| `vco.gain_b1_mhz_per_v` | 445.5 | 533 | 524.8 | 486.4 |
| `vco.gain_b2_mhz_per_v` | 426.3 | 507.1 | 510.4 | 462.2 |
| `vco.gain_b3_mhz_per_v` | 410.2 | 492.6 | 486.8 | 445 |
| `vco.gain_b4_mhz_per_v` | 393.1 | 468.2 | 473.7 | 423 |
| `vco.gain_b5_mhz_per_v` | 379 | 455.6 | 452.4 | 408.3 |
| `vco.gain_b6_mhz_per_v` | 364.6 | 435.2 | 441.9 | 390.1 |
| `vco.gain_b7_mhz_per_v` | 352.1 | 424 | 422.5 | 377 |
| `vco.swing_min_v` | 0.4667 | 0.4207 | 0.3328 | 0.5947 |
| `div4.fmin_ghz` | 2.4 | 3.6 | 3.1 | 2.6 |
| `div4.fmax_ghz` | 7.9 | 8.4 | 7.4 | 9 |
| `div4.fmin_cross_ghz` | 2.5 | 3.4 | 3 | 2.7 |
| `div4.fmax_cross_ghz` | 8.2 | 8 | 7 | 9.3 |
| `div4.own_code` | 12 | 20 | 16 | 21 |
| `div4.cross_code` | 17 | 15 | 11 | 25 |
| `div4_ctrl.idc_error_pct` | 5.046 | 3.831 | 2.706 | 6.112 |
| `pfd_cp.iup` |  | 0.0001588 | 0.0001514 | 0.000151 |
| `pfd_cp.idn` |  | -0.0001623 | -0.0001518 | -0.0001527 |
| `pfd_cp.iramp` |  | 4.397e-06 | 4.478e-06 | 4.376e-06 |
| `pfd_cp.icp_up_ua` |  | 158.8 | 151.4 | 151 |
| `pfd_cp.icp_dn_ua` |  | 162.3 | 151.8 | 152.7 |
| `pfd_cp.icp_mismatch_pct` |  | -2.152 | -0.318 | -1.124 |
| `pfd_cp.cp_cvctrl_ff` |  | 77.14 | 78.55 | 69.46 |
| `pfd_cp.irt` |  | -3.879e-05 | -3.879e-05 | -3.615e-05 |
| `pfd_cp.rfilt_kohm` |  | 14.7 | 14.7 | 17.43 |
| `pfd_cp.icp_r_v` |  | 2.334 | 2.224 | 2.632 |
| `pfd_cp.va2` |  | 0.6082 | 0.6102 | 0.6691 |
| `pfd_cp.za2` |  | 0.5718 | 0.5719 | 0.6313 |
| `pfd_cp.va6` |  | 0.6391 | 0.6426 | 0.7044 |
| `pfd_cp.za6` |  | 0.579 | 0.5794 | 0.6366 |
| `pfd_cp.vb2` |  | 0.5316 | 0.5332 | 0.5906 |
| `pfd_cp.zb2` |  | 0.5681 | 0.5682 | 0.6287 |
| `pfd_cp.vb6` |  | 0.4997 | 0.5032 | 0.5541 |
| `pfd_cp.zb6` |  | 0.5608 | 0.5613 | 0.6233 |
| `pfd_cp.vc2` |  | 0.5702 | 0.5717 | 0.63 |
| `pfd_cp.zc2` |  | 0.57 | 0.5701 | 0.63 |
| `pfd_cp.vc6` |  | 0.5703 | 0.573 | 0.6301 |
| `pfd_cp.zc6` |  | 0.57 | 0.5704 | 0.63 |
| `pfd_cp.dvctrl_lead_mv` |  | 2.19 | 2.295 | 1.825 |
| `pfd_cp.dvctrl_lag_mv` |  | -2.249 | -2.114 | -1.875 |
| `pfd_cp.dvctrl_aligned_mv` |  | -0.0007394 | 0.09457 | -0.002653 |
| `pfd_cp.dvctrl_expect_mv` |  | 2.18 | 2.077 | 2.073 |
| `pfd_cp.tupbf` |  | 1.657e-08 | 1.665e-08 | 1.654e-08 |
| `pfd_cp.tupbr` |  | 1.693e-08 | 1.719e-08 | 1.682e-08 |
| `pfd_cp.tdnr` |  | 1.658e-08 | 1.667e-08 | 1.654e-08 |
| `pfd_cp.tdnf` |  | 1.693e-08 | 1.719e-08 | 1.682e-08 |
| `pfd_cp.tupr` |  | 1.661e-08 | 1.67e-08 | 1.656e-08 |
| `pfd_cp.tupf` |  | 1.687e-08 | 1.711e-08 | 1.677e-08 |
| `pfd_cp.tdnbf` |  | 1.665e-08 | 1.677e-08 | 1.66e-08 |
| `pfd_cp.tdnbr` |  | 1.689e-08 | 1.714e-08 | 1.679e-08 |
| `pfd_cp.pulse_up_ps` |  | 367.7 | 540.2 | 284.4 |
| `pfd_cp.pulse_dn_ps` |  | 349.9 | 519.1 | 271.9 |
| `pfd_cp.skew_up_ps` |  | 61.1 | 86.65 | 46.31 |
| `pfd_cp.skew_dn_ps` |  | 66.03 | 97.75 | 50.85 |
| `pfd_cp.iddc` |  | -0.0007274 | -0.0006513 | -0.0006314 |
| `pfd_cp.power_mw` |  | 0.8293 | 0.7425 | 0.7956 |
| `pfd_cp.dnd_on` |  | 6.14e-09 | 6.268e-09 | 6.712e-09 |
| `pfd_cp.upd_on` |  | -7.532e-13 | -7.654e-13 | -8.234e-13 |
| `pfd_cp.qd` |  | -3.382e-14 | -3.629e-14 | -3.342e-14 |
| `pfd_cp.vd3` |  | 0.2007 | 0.2163 | 0.2417 |
| `pfd_cp.vd7` |  | 0.6639 | 0.6669 | 0.7028 |
| `pfd_cp.vd2` |  | 0.8456 | 0.8459 | 0.9406 |
| `pfd_cp.zd2` |  | 0.8545 | 0.8545 | 0.9448 |
| `pfd_cp.zd7` |  | 0.8056 | 0.8074 | 0.9058 |
| `pfd_cp.vd7b` |  | 0.6649 | 0.6679 | 0.704 |
| `pfd_cp.tupd` |  | 4.225e-08 | 4.235e-08 | 4.221e-08 |
| `pfd_cp.guard_low_dn_ns` |  | 5.386 | 5.498 | 5.327 |
| `pfd_cp.guard_low_up_ns` |  | -0.0006607 | -0.0006714 | -0.0006535 |
| `pfd_cp.guard_low_q_fc` |  | 1.905 | -0.8983 | -1.388 |
| `pfd_cp.guard_low_droop_mv` |  | -57.69 | -55.88 | -52.21 |
| `pfd_cp.guard_low_resume_ns` |  | 5.353 | 5.45 | 5.31 |
| `pfd_cp.dne_on` |  | 6.125e-09 | 6.25e-09 | 6.702e-09 |
| `pfd_cp.upe_on` |  | -1.068e-12 | -9.74e-13 | -1.005e-12 |
| `pfd_cp.qe` |  | -2.988e-14 | -3.146e-14 | -2.842e-14 |
| `pfd_cp.ve4` |  | 0.201 | 0.217 | 0.2413 |
| `pfd_cp.ve7` |  | 0.5983 | 0.603 | 0.6288 |
| `pfd_cp.ve3` |  | 0.8431 | 0.8436 | 0.9392 |
| `pfd_cp.ze3` |  | 0.8541 | 0.8542 | 0.9447 |
| `pfd_cp.ze7` |  | 0.8101 | 0.8119 | 0.9103 |
| `pfd_cp.ve7b` |  | 0.5999 | 0.6045 | 0.6305 |
| `pfd_cp.tupe` |  | 4.225e-08 | 4.235e-08 | 4.221e-08 |
| `pfd_cp.guard_high_dn_ns` |  | 5.373 | 5.482 | 5.319 |
| `pfd_cp.guard_high_up_ns` |  | -0.0009365 | -0.0008544 | -0.0007975 |
| `pfd_cp.guard_high_q_fc` |  | 0.7743 | -1.14 | -1.503 |
| `pfd_cp.guard_high_droop_mv` |  | -57.27 | -55.39 | -52.67 |
| `pfd_cp.guard_high_resume_ns` |  | 5.352 | 5.449 | 5.309 |
| `pfd_cp.stack` |  | 0 | 0 | 0 |
| `refdiv2.delay_rise` | 1.481e-10 | 1.081e-10 | 1.537e-10 | 9.063e-11 |
| `refdiv2.ref_delay_ps` | 148.1 | 108.1 | 153.7 | 90.63 |
| `refdiv2.ref_period` | 3.077e-08 | 3.077e-08 | 3.077e-08 | 3.077e-08 |
| `refdiv2.half_period` | 3.077e-08 | 3.077e-08 | 3.077e-08 | 3.077e-08 |
| `refdiv2.half_ratio` | 2 | 2 | 2 | 2 |
| `refdiv2.supply` | -1.959e-05 | -2.027e-05 | -1.96e-05 | -2.216e-05 |
| `refdiv2.power_uw` | 22.33 | 23.11 | 22.34 | 27.92 |
| `refdiv2.stack` | 0 | 0 | 0 | 0 |
| `div8.idle_fb` | 1.526e-09 | 1.973e-05 | 7.437e-07 | 4.801e-08 |
| `div8.idle_fb2` | 2.145e-09 | 2.124e-05 | 7.861e-07 | 4.986e-08 |
| `div8.idle_mv` | 2.145e-06 | 0.02124 | 0.0007861 | 4.986e-05 |
| `div8.period_clk_a` | 3.2e-08 | 3.2e-08 | 3.2e-08 | 3.2e-08 |
| `div8.period_clk_b` | 1.547e-08 | 1.548e-08 | 1.547e-08 | 1.548e-08 |
| `div8.period_clk_c` | 8.881e-09 | 8.889e-09 | 8.833e-09 | 8.883e-09 |
| `div8.period_fb_a` | 3.2e-08 | 3.199e-08 | 3.2e-08 | 3.2e-08 |
| `div8.period_fb_b` | 1.547e-08 | 1.548e-08 | 1.547e-08 | 1.548e-08 |
| `div8.period_fb_c` | 8.876e-09 | 8.888e-09 | 1.221e-08 | 8.881e-09 |
| `div8.period_fb2_a` | 3.2e-08 | 3.199e-08 | 3.2e-08 | 3.2e-08 |
| `div8.period_fb2_b` | 1.547e-08 | 1.548e-08 | 1.547e-08 | 1.548e-08 |
| `div8.period_fb2_c` | 8.876e-09 | 8.888e-09 | 1.221e-08 | 8.881e-09 |
| `div8.ratio_a` | 8.001 | 8 | 8 | 8 |
| `div8.ratio_b` | 8 | 8 | 8 | 8 |
| `div8.ratio_c` | 7.996 | 8 | 11.05 | 7.998 |
| `div8.ratio2_a` | 4 | 4 | 4 | 4 |
| `div8.ratio2_b` | 4 | 4 | 4 | 4 |
| `div8.ratio2_c` | 3.998 | 4 | 5.527 | 3.999 |
| `div8.fb_ratio_min` | 7.996 | 8 | 8 | 7.998 |
| `div8.fb_ratio_max` | 8.001 | 8 | 11.05 | 8 |
| `div8.fb2_ratio_min` | 3.998 | 4 | 4 | 3.999 |
| `div8.fb2_ratio_max` | 4 | 4 | 5.527 | 4 |
| `div8.supply_b` | -0.0001212 | -0.0001262 | -0.0001211 | -0.0001389 |
| `div8.power_uw` | 138.2 | 143.9 | 138.1 | 175 |
| `div8.stack` | 0 | 0 | 0 | 0 |
| `c2c.early_rise` | 4.006e-08 | 4.049e-08 | 4.056e-08 | 4.045e-08 |
| `c2c.early_next` | 4.07e-08 | 4.113e-08 | 4.12e-08 | 4.109e-08 |
| `c2c.early_fall1` | 4.039e-08 | 4.015e-08 | 4.023e-08 | 4.012e-08 |
| `c2c.early_fall2` | 4.103e-08 | 4.079e-08 | 4.088e-08 | 4.076e-08 |
| `c2c.early_duty_pct` | 51.16 | 47.85 | 49.17 | 49.02 |
| `c2c.rise1` | 8.045e-08 | 8.023e-08 | 8.031e-08 | 8.02e-08 |
| `c2c.rise6` | 8.366e-08 | 8.343e-08 | 8.351e-08 | 8.34e-08 |
| `c2c.fall1` | 8.013e-08 | 8.053e-08 | 8.062e-08 | 8.051e-08 |
| `c2c.fall2` | 8.077e-08 | 8.118e-08 | 8.126e-08 | 8.115e-08 |
| `c2c.period_ps` | 641.1 | 641 | 641 | 641 |
| `c2c.duty_pct` | 49.81 | 47.65 | 48.26 | 48.56 |
| `c2c.cross` | 8.019e-08 | 8.003e-08 | 8.003e-08 | 8.003e-08 |
| `c2c.cross2` | 8.083e-08 | 8.067e-08 | 8.067e-08 | 8.067e-08 |
| `c2c.delay_ps` | 263.3 | 201.4 | 274.9 | 170.2 |
| `c2c.supply` | -0.0008959 | -0.0009951 | -0.0008992 | -0.001059 |
| `c2c.power_uw` | 1021 | 1134 | 1025 | 1335 |
| `c2c.stack` | 0 | 0 | 0 | 0 |
| `vwin.hi_v` | 0.7115 | 0.7115 | 0.7109 | 0.7865 |
| `vwin.lo_v` | 0.4275 | 0.4285 | 0.4276 | 0.4734 |
| `vwin.hi_share_pct` | 62.41 | 62.41 | 62.36 | 62.42 |
| `vwin.lo_share_pct` | 37.5 | 37.59 | 37.51 | 37.57 |
| `outgate.skew` | 1.023e-11 | 2.636e-12 | 5.474e-12 | 4.154e-12 |
| `outgate.skew_ps` | 10.23 | 2.636 | 5.474 | 4.154 |
| `outgate.clear` | 1.54e-09 | 1.528e-09 | 1.98e-09 | 1.004e-09 |
| `outgate.loss_clear_ps` | 1540 | 1528 | 1980 | 1004 |
| `outgate.restart` | 1.125e-09 | 1.282e-09 | 1.535e-09 | 8.303e-10 |
| `outgate.restart_pulse_ps` | 1125 | 1282 | 1535 | 830.3 |
| `outgate.supply` | -0.0004638 | -0.0004977 | -0.0004651 | -0.0005403 |
| `outgate.power_uw` | 528.7 | 567.4 | 530.2 | 680.8 |
| `outgate.min_pulse_ps` | 310.6 | 308.5 | 307.6 | 310.5 |
| `outgate.min_pulse_at_ns` | 50.53 | 16.16 | 11.55 | 52.6 |
| `outgate.out_edges` | 62 | 62 | 62 | 62 |
| `outgate.out_runts` | 0 | 0 | 0 | 0 |
