# CI time

CI runs `make test`, draws the divide-by-4, and then signs off every configuration in `signoff/`.
Nearly all of its time goes into the benches of `signoff/trock.toml`, which signoff runs at the three
corners with one core a run, and into its faults, which start only once every bench has ended. Every
simulation that holds the drawn divide-by-4 pays for its 236 extracted MOSFETs (each tail source is 64
fingers), which is why the benches that read the free-running divider or the oscillator with its load
take three times what they took on the schematic divider (`doc/notes/loop-cpu-time.md`).

## Before

A clean-clone CI run of 77ddb93 on another 8-core machine, with nothing else running for its first
100 minutes, took 13 minutes for `signoff/div4.toml` and 92 minutes for the spec part of
`signoff/trock.toml`, then ran past signoff's 60 minutes for a fault on the planted DAC fault, which
reran the model bench at every corner on the two cores that signoff gives each of three faults. It
ended after 2 h 46 min and 783 CPU minutes. The last CI run on this kind of machine, of 85a61b1, took
108 minutes (spec 3636 s, faults 2323 s), partly beside `make crossings`.

The benches at tt on this machine, each one `signoff sim signoff/trock.toml BENCH --corner tt` run
side by side with the other six and with three whole-loop runs (`make loop-full`), on 8 cores with a
load of 10 to 12 (CPU minutes, user time of the whole run, and the bench's `minutes`):

| Bench | tt, CPU minutes | minutes | Share of minutes | Largest part |
|---|---|---|---|---|
| model | 33.4 | 45 | 74 % | free-running table, 3 sweeps and the anchors (about 12), tuning curves (about 10) |
| model_xtemp | 61.6 | 90 | 68 % | the corner's own parameters again (27.5), then the two other temperatures (30.4) |
| loop | 36.7 | 65 | 56 % | preset (11.7, of it 10 in five free-running counts at the oscillator's 3.2 ps step), transistor run (12.5) |
| chain | 19.8 | 40 | 50 % | 38 runs of the free-running chain from a 10 mV kick |
| div4 | 19.5 | 30 | 65 % | 54 runs: the trim and the driven range at three control voltages, at three temperatures |
| pump | 9.1 and 12 samples of 0.4 | 15 | 61 % | ripple run of 10 reference periods (about 5), tuning (about 3.5) |
| vco | 13.3 | 30 | 44 % | 70 oscillator runs for 40 points |

The model and cross-temperature benches measured the same tuning curves and free-running table at the
corner's own temperature: their parameter files at tt are the same but for the comment line.

## Changes

- The cross-temperature cases run inside the model bench (`python3 benches/pll.py model`), so each
  block is measured once at each temperature. The runs at the other temperatures need nothing from
  the corner's own runs, so they are driven from threads of their own beside them, and the noise
  budget runs beside the model runs.
- The planted DAC fault (`tests/faults/div4_ctrl_dropped_base.patch`) is caught in CI by the
  `div4_ctrl` bench (row `div4_ctrl_tracking`, 64 % at tt against 10 %), which takes seconds a corner.
  Its catch through a row of the model, `lock_time`, reran the whole model bench at every corner, so
  that entry is planted at a release (`release = true`).
- `signoff/div4.toml` runs beside `signoff/trock.toml` (`.ci/run`), and its bench
  (`benches/div4_layout.sp`) trims and divides at the corner's own temperature alone. The codes held
  across temperature are judged on the same extracted block by the `div4` bench of
  `signoff/trock.toml`.
- The loop bench's preset counts the free-running divider at the 20 ps step of the model bench's
  sweeps, not at the oscillator's 3.2 ps, and its settling and transistor runs go side by side.
- The oscillator bench starts each point after the first band from the band before at the same control
  voltage, which lands within about 2 mV of the running state, so the points of those bands settle
  in one run (46 runs for 40 points at tt, 8.4 CPU minutes, with every figure within the bench's own
  tolerance of the earlier run: `fmin_ghz` 5.8001 against 5.8002, `overlap_pct` 59.73 against 59.75).
- Two cuts were tried and left out. A looser truncation check (`trtol=20`) on the free-running runs
  saved 15 % but moved the model's free-running table at tt by up to 0.3 % at codes 24 to 31. A pump
  ripple run of 6 reference periods in place of 10 read the same component at tt (within 2 % from any
  start between the second and the sixth period) but read the spur at ff_cold 9 dB lower (-74.07
  against -65.0 dBc), so the ripple there is still changing after six periods.
- The configurations run side by side (`.ci/run`). The drawn divider's configuration takes one core,
  and the loop's two fewer than the machine has, because the model bench runs two simulations on its
  one core (two workers, and the noise budget beside them for a few minutes) and the loop bench two
  in its last stage. In the first run below, with more threads than cores, the div4 and outgate
  benches passed their time-outs.

## After

One clean-clone run of 16f31a6 (`CI=true`, empty HOME, `bash .ci/run`, before the model bench went to
two workers and the loop's configuration to six cores) ran beside three whole-loop runs (`make
loop-full`, one core each), with a load of 14 to 17 on the 8 cores for most of its 88 minutes (5291 s).
`signoff/div4.toml` passed in 23 minutes beside it. `signoff/trock.toml` ended in SIGNOFF FAIL,
because the div4 bench at tt and ff_cold passed its 30 minutes and the outgate bench its 4 minutes at
every corner (its figures were printed, but ngspice had not ended). Every other row gave the figures
of the CI run of 85a61b1 to the digits printed, except the oscillator bench's (within its tolerance)
and the pump's spur with the ripple run that was then put back. The faults took 220 s, all three
caught.

CPU minutes a run in that run, summed from five-second samples of each ngspice process (user and
system), and the command benches' own `cpu_minutes` where they print one. Under a load of twice the
cores each CPU minute does less work than at the tt runs above, so the two columns are not equal in
work.

| Bench | minutes | tt | ss_hot | ff_cold | Before, tt |
|---|---|---|---|---|---|
| model, with the cross-temperature cases | 90 | 71.2 | 46.0 | 54.2 | 33.4 and 61.6 (model_xtemp) |
| loop | 65 | 34.1 | 35.1 | 42.0 | 36.7 |
| chain | 40 | 25.9 | 24.9 | 26.5 | 19.8 |
| div4 | 30 | 16.9, timed out | 15.3 | 16.9, timed out | 19.5 |
| vco | 30 | 9.7 | 10.0 | 10.1 | 13.3 |
| pump, 10-period ripple run back since | 15 | 7.7 | 6.6 | 7.5 | 9.1 |
| pump, 12 mismatch samples | 15 each | 4.4 in all | | | |
| outgate | 4 | 1.8, timed out | 1.7, timed out | 1.9, timed out | |
| output | 5 | 1.6 | 1.4 | 1.4 | |
| logic, flow | 3, 25 | 0.4, about 9 | | | |
| div4 of `signoff/div4.toml` | 20 | 7.6 | 7.0 | 8.6 | three runs a corner, not timed alone |
| faults (div4_ctrl, output, logic) | | 0.0, 5.3, 0.4 | | | the model bench at three corners, about 100 |

The sum is about 500 CPU minutes against about 783 on the other machine and about 740 here,
about two thirds, not half (the estimate takes the tt runs above at each corner). The vco, output,
div4_ctrl, logic and flow benches are within 40 % of their minutes, and the others are not. The model
bench takes 46 to 71 CPU minutes of its 90 a corner (on three workers in that run), the loop 34 to 42
of 65, the chain 25 to 27 of 40, the div4 bench 15 to 17 of 30. At about 500 CPU minutes, eight cores need an hour, so CI is not
within 35 minutes, and the `ci-time` item stays open.

A second clean-clone run, of 62fb236 with the core split and the model bench's two workers, was
started with nothing else running and stopped after 22 minutes, when the session that ran it ended. Its
load stayed between 7 and 10. In those minutes the vco bench took 8.3 to 8.6 CPU minutes and about 8.5
minutes wall a corner, the div4 bench 13.6 to 16.1 CPU minutes and 14 to 18 minutes wall (of its 30,
with the figures of 85a61b1), the pump bench 7.2 to 8.3, the output bench 1.2 to 1.3, and the spec
part of `signoff/div4.toml` 21 minutes on its one core. The rest of that run was not seen.

## Second attempt: tail sources in fewer fingers

The extraction gives every finger a MOSFET of its own, and the two tail sources held 128 of the drawn
divider's 236. They and the devices that mirror them are now drawn in 8 um fingers
(`doc/notes/div4-layout.md`), which leaves 131 MOSFETs. In scratch copies of the extracted netlist
the change cut an oscillator run of the model bench to 0.62 of its time and a driven run to 0.75, with
the free-running chain within 0.2 % of its frequency. The drawn divider's own figures moved by at most
one step of its search (`signoff run signoff/div4.toml`: fmax 8.2, 7.4 and 8.8 GHz against 8.1, 7.4
and 8.8).

The six longest benches at tt, each `signoff sim signoff/trock.toml BENCH --corner tt` run side by
side with the others and nothing else (load 4 to 7 on 8 cores), took in CPU minutes: model 52.8,
loop 27.0, chain 14.3, div4 11.3, pump 6.9 (and 0.4 to 0.6 for each of its 12 mismatch samples), vco
5.7.

A clean-clone CI run of a89a9fe (`CI=true`, empty HOME, `bash .ci/run`) passed in 4016 s (67
minutes). For its first 50 minutes a scratch characterisation ran beside it at the lowest priority
(`nice -n 19`, two ngspice runs), and for its last 15 minutes three single-bench runs of the next
change, on the cores that the CI run left idle; the load was 11 to 14 while the model and loop
benches ran. `signoff/div4.toml` passed in 16 minutes (spec 938 s on its one core). The spec part of
`signoff/trock.toml` took 3578 s and the faults 383 s, all three caught. CPU minutes a run, from the
benches' own `cpu_minutes` where they print one and otherwise from five-second samples of each
simulator process:

| Bench | minutes | tt | ss_hot | ff_cold | Share of minutes, worst |
|---|---|---|---|---|---|
| model | 90 | 53.1 | 37.5 | 41.5 | 59 % |
| loop | 65 | 27.3 | 25.0 | 28.5 | 44 % |
| chain | 40 | 15.2 | 13.9 | 17.1 | 43 % |
| div4 | 30 | 13.4 | 9.4 | 10.3 | 45 % |
| pump | 15 | 8.7 | 8.0 | 8.8 | 59 % |
| pump, 12 mismatch samples | 15 each | 4.5 in all | | | |
| vco | 30 | 5.8 | 6.1 | 6.0 | 20 % |
| outgate | 4 | 1.6 | 1.6 | 1.3 | 40 % |
| output | 5 | 1.4 | 1.5 | 1.5 | 30 % |
| div4 of `signoff/div4.toml` | 20 | 4.9 | 4.1 | 5.3 | 27 % |
| faults (output at three corners, logic) | | 6.1, 0.3 | | | |

The sum, with about 9 for the flow, is about 380 CPU minutes against about 500 in the run of 16f31a6
and about 740 estimated before either change on this machine: half of that is 370, so the sum is not
yet halved. The model, loop, chain, div4 and pump benches are still over 40 % of their minutes at
their worst corner. On 8 cores 380 CPU minutes need at least 48 minutes, and the chain bench, whose row
is the project's and so is submitted last, started only after 42 minutes and ended the spec part, so CI
is not within 35 minutes and the `ci-time` item stays open.

## What would bring it further

Most remaining CPU minutes are still spent in runs that hold the drawn divide-by-4, now 131 MOSFETs,
80 of them the 2 um fingers of the latches. A scratch copy with those fingers taken together in pairs
ran only about 12 % faster and moved the free-running frequency by 1.6 %, so that is not taken.
The model bench alone is a third of the sum: 121 oscillator runs for its tuning curves at three
temperatures and five free-running sweeps of 174 ns with three anchor runs. The rows are judged in
the order of the locked limits, so the chain bench's three runs, whose row is the project's, start
last and set the end of the spec part.

## Third attempt: the chain bench's tail and the eighth core

Samples of each simulator process (five-second `ps` readings) in `signoff sim signoff/trock.toml
BENCH --corner tt` runs of 3e893b8, with the model, loop, chain, div4 and pump benches side by side
(load 6 to 12 on 8 cores), put the model bench's 43 simulator CPU minutes at tt into the tuning curves
(120 oscillator runs, 15.0), the five free-running sweeps (14.0), the three anchor runs (5.2), the
model's 55 Icarus runs (3.2), the noise budget (2.5) and the driven runs (2.3). The loop bench's 25.5
went to the transistor run (7.9) and its probe (2.9), the settling run (4.0), the stepped tuning run
(3.5), the settled chain (2.7) and the preset's oscillator and free-running runs (3.9). On a 10 ns
free-running run, saving four vectors in place of all and looser `vntol`, `abstol` or `reltol` changed
its 11 to 14 s by no more than repeats differ, since about 90 % of the time is the devices' load (2393
iterations for 594 time points), not the solver or the output.

In the CI run of 91279a3 signoff started the rows' runs in the order of the rows, locked rows first,
on six slots: the model benches started only once the oscillator and divider benches had ended, and
the chain bench, read only by project rows, started last and ran 17 to 21 minutes with most cores idle.
Two changes were tried against that tail:

- The DAC's span at the other temperature extremes went to a bench of its own (`benches/span.sp`,
  row `div4_dac_span_extremes`, bb346a7) beside the chain bench, and its search ran each code once a
  temperature (before, it ran codes 14 and 15 twice at -40 C at tt, and 16 and 17 at 125 C). At tt
  on their own the chain bench took 12.3 CPU minutes and the span bench 4.9, with the codes and
  frequencies of the one bench.
- `.ci/run` gave the loop's configuration every core but the drawn divider's one (seven slots).

A clean-clone CI run of d3ae765 (`CI=true`, empty HOME, `bash .ci/run`) took 3718 s and ended in
SIGNOFF FAIL: signoff voided the span bench at ss_hot and ff_cold, because every analysis of that deck
ran at the other extreme and none at the corner's own temperature (at tt its two temperatures passed).
Every other row was met. In its last 20 minutes about 3 CPU minutes of scratch runs went beside it
(model and logic tests, two Verilator builds at the lowest priority). The spec part took 3452 s
(about 3400 s in 91279a3), the faults 235 s, and `signoff/div4.toml` 1489 s on its one core. CPU
minutes a run, from the benches' own `cpu_minutes` where they print one and otherwise from the samples,
with the minutes of the run (from the start of the spec part) in which each simulated:

| Bench | minutes | tt | ss_hot | ff_cold | Ran in minutes |
|---|---|---|---|---|---|
| model | 90 | 52.3 | 37.3 | 41.7 | 8 to 43 |
| loop | 65 | 26.6 | 24.4 | 28.1 | 17 to 51 |
| chain | 40 | 14.7 | 15.5 | 13.9 | 41 to 57 |
| span | 15 | 6.1 | 2.9 | 3.0 | 43 to 51 |
| div4 | 30 | 18.0 | 12.4 | 14.6 | 0 to 21 |
| pump | 15 | 7.8 | 7.2 | 8.3 | 0 to 19, the mismatch samples to 30 |
| vco | 30 | 7.2 | 7.7 | 8.7 | 0 to 9 |
| output, outgate | 5, 4 | 1.9, 1.6 | 1.8, 1.6 | 1.6, 1.5 | 17 to 22, 33 to 41 |
| flow | 25 | 8.4 | | | 31 to 40 |
| div4 of `signoff/div4.toml` | 20 | 6.4 | 6.3 | 7.2 | 0 to 25 |

The sum is about 380 CPU minutes, as in the run of a89a9fe. With seven slots the benches ran under a
higher load and took more CPU for the same work (the div4 bench at tt 18.0 against 13.4 CPU minutes and
21 of its 30 minutes), so the model and loop benches ended no sooner, and the chain bench still
started after 41 minutes and set the end. The span bench is therefore back inside the chain bench
(1e5733b), whose search keeps running each code once a temperature, and `.ci/run` gives the loop's
configuration two cores fewer than the machine has, as before.

The clean-clone CI run of 1e5733b, with the span search back in the chain bench, passed in 3865 s
(SIGNOFF PASS for both configurations; spec part 3593 s, faults 240 s, nothing else running beside
it). The chain bench started after 42 minutes and ended the spec part at 60, as in 91279a3.

## Out of reach with these benches

Three attempts took the sum from about 740 to about 380 CPU minutes and the clean-clone run from 108
to about 62 minutes (3750 s, CI run of 91279a3), and no further. At 380 CPU minutes eight cores need at
least 48 minutes with nothing idle, so 35 minutes needs about 40 % less CPU, near 230 minutes. The
remaining time is in runs that a row reads: the model bench's tuning curves and free-running tables at
the corner's temperature and at the other extremes (the cross-temperature rows), the chain bench's 32
counted codes (`chain_miscount`, L11) and its span search (D1), the loop bench's transistor runs (the
lock rows), and the divider's driven range at three temperatures (S1). The per-step cost is the
extracted divider's 131 devices and the rest of the chain, and neither ngspice's output nor its
tolerances reduce it. The item `ci-time` stays in `signoff/pending` with these three attempts and the
best figure, 3750 s.

## Five corners and sixteen bands

The sign-off corners grew to five, with the oscillator and divider benches at all of them, the bank
to four bits, and the divider benches to the converter and divide-by-8 as their load. A clean-clone
CI run of 0125930 (CI=true, empty HOME, nothing else running) was green in 2718 s with SIGNOFF PASS
for both configurations: tests and drawing about 30 s, the spec part of `signoff/trock.toml` 2528 s,
its faults 161 s, and `signoff/div4.toml` 1279 s for its spec part on its one core. The last
comparable runs are 3865 s (1e5733b) and 2174 s, both at three corners on other hosts. Hosts of this
kind differ about twofold in speed, so these figures are not compared directly.

Wall minutes of each bench in that run, from the start of the spec part (folder times):

| Bench | minutes | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | Ran in minutes |
|---|---|---|---|---|---|---|---|
| vco | 30 | 7.1 | 9.6 | 7.4 | 8.0 | 7.4 | 0 to 10 |
| div4 | 30 | 14.1 | 8.1 | 8.9 | 7.9 | 8.7 | 0 to 17 |
| pump, with 12 samples a corner | 15 | 4.1 | 3.5 | 4.4 | | | 10 to 19, samples to 31 |
| model | 90 | 16.2 | 10.9 | 13.6 | | | 15 to 31 |
| loop | 65 | 13.6 | 12.0 | 13.5 | | | 17 to 33 |
| chain | 40 | 10.3 | 8.5 | 8.2 | | | 32 to 42 |

The model bench took 28.1, 18.2 and 22.9 CPU minutes against 52.3, 37.3 and 41.7 in the run of
1e5733b. It measures every band's mid-rail frequency and whole curves only for the bands in which the
model can lock (bands 2 to 11 at tt), so sixteen bands cost it fewer oscillator runs than eight did.
The oscillator bench runs four points a band (the window edges and the trips), 64 points against 40,
about 1.5 times the CPU at a corner. The divider bench's runs carry the converter and divide-by-8, 42 %
more a step, and its search counts five or six codes. The static phase row now takes its 12 mismatch
samples at each of its three corners, as the locked limits name them. The chain bench still starts
last and sets the end of the spec part. `ci-time` stays in `signoff/pending`.
