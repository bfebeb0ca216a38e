# div4: Ibias code calibrated at the other temperature extreme

The calibration trims Ibias once, at start-up, and the code stays frozen while the loop is locked.
A part calibrated at -40 °C and then warmed to 125 °C, or calibrated hot and cooled, divides with a
code that no longer puts the free-running ring at 6.24 GHz / 4. At a fixed code the ring slows as it
warms, and the divider's upper edge follows it down. At ss_hot that takes the upper edge below the
specification's 6.7 GHz. At ff the ring does not free-run at 125 °C at all, so a part calibrated hot
there gets no code.

## How the bench covers it

`benches/div4.sp` first trims and searches both edges at the corner's own temperature, as before.
It then trims again at the other end of the specification's range and divides at the corner's
temperature with that code, at the corner's process and supply. At ss_hot the second trim is at
-40 °C, at ff_cold it is at 125 °C, and at tt the bench runs both ways round (trimmed at -40 °C and
divided at 125 °C, then trimmed at 125 °C and divided at -40 °C). These further runs search only the
upper edge at vdd/4 and the lower edge at 3vdd/4, which were the worst ends in every run so far. The
figures `fmin_ghz` and `fmax_ghz` are the worst over all runs. The parts are printed as well:

| Figure | Meaning |
|---|---|
| `fmin_own_ghz`, `fmax_own_ghz` | edges with the code trimmed at the corner's own temperature, worst over the window |
| `fmin_cross_ghz`, `fmax_cross_ghz` | lower edge at 3vdd/4 and upper edge at vdd/4 with the other end's code, worst over the further runs |
| `own_code` | code trimmed at the corner's own temperature |
| `cross_code` | code of the further run with the lowest upper edge |

Each trim also prints its code and the ring's free-running frequency at the trim temperature and at
the divide temperature, as plain log lines. `benches/div4_layout.sp` does the same for the upper
edge alone, at vdd/4 in the further runs.

The other way round at the hot and cold corners (trimmed at 125 °C and divided at -40 °C at ss,
trimmed at -40 °C and divided at 125 °C at ff) is not run in CI, because each further run adds about
a quarter to the bench's time. Those cases are crossings of process and temperature. A crossing
corner that runs this deck at -40 °C or 125 °C gets them from the same rule, at its own supply.

### Temperature inside the control block

ngspice changes the temperature with `option temp=T`, which takes effect at the next analysis. A
`reset` returns the circuit to the header's `.temp`, so the bench sets the temperature again after
every reset, and it reads the corner's temperature from the header as `$temp`. We checked this in a
small deck at tt (not committed) with an rppd resistor (0.5 um by 38 um at 100 uA) and a
diode-connected sg13_lv_nmos (1 um by 0.13 um at 50 uA).

| Temperature | Set by | rppd (V) | NMOS (V) |
|---|---|---|---|
| 27 °C | header `.temp 27` | 1.9437 | 0.709497 |
| -40 °C | `option temp=-40` after a reset | 1.92608 | 0.737627 |
| -40 °C | header `.temp -40` | 1.92608 | 0.737627 |
| 125 °C | `option temp=125` after a reset | 1.98196 | 0.6739 |
| 125 °C | header `.temp 125` | 1.98196 | 0.6739 |
| 27 °C | a reset after `option temp=-40` | 1.9437 | 0.709497 |

The option gives exactly the values of a deck whose header names that temperature, for the PSP
transistor and the r3_cmc resistor alike. The rppd's rise of 1.97 % from 27 to 125 °C is close to
the 2.05 % that its model card's tc1 and tc2 (170 ppm/K and 0.4 ppm/K²) give for the bare sheet.

## Results

Figures from `signoff sim signoff/trock.toml div4 --corner CORNER --out build/xtemp/div4_CORNER` on
the extracted divide-by-4 as of commit 552a50a (clocked tails of eight 8 um fingers, DAC base of 18
units). The free-running frequencies are those of the ring's output (clk4) with vctrl at mid-rail.

| Corner | Trimmed at (°C) | Divided at (°C) | Code | Free-running where trimmed (GHz) | Free-running where divided (GHz) | Lower edge (GHz) | Upper edge (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 27 | 19 | 1.549 | 1.549 | 4.3 | 7.9 |
| tt | -40 | 125 | 18 | 1.570 | 1.409 | 4.4 | 7.4 |
| tt | 125 | -40 | 23 | 1.559 | 1.760 | 4.1 | 8.5 |
| ss_hot | 125 | 125 | 17 | 1.546 | 1.546 | 3.7 | 7.2 |
| ss_hot | -40 | 125 | 9 | 1.546 | 1.247 | 3.1 | 6.3 |
| ff_cold | -40 | -40 | 21 | 1.550 | 1.550 | 5.3 | 8.4 |
| ff_cold | 125 | -40 | none (16 kept) | no code runs | 1.397 | none | none |

The rows with the own code give the worst over vdd/4, vdd/2 and 3vdd/4. The rows with the other
end's code give the lower edge at 3vdd/4 and the upper edge at vdd/4. At ff_cold the trim at 125 °C
found no running code, and the bench keeps code 16 only to print its frequency at -40 °C.

| Corner | fmin_ghz | fmax_ghz | Row div4_fmin (at most 5.8) | Row div4_fmax (at least 6.7) | CPU (s) |
|---|---|---|---|---|---|
| tt | 4.4 | 7.4 | met | met | 606 |
| ss_hot | 3.7 | 6.3 | met | missed by 0.4 GHz | 476 |
| ff_cold | 100 | 0 | missed, no calibration at 125 °C | missed, no calibration at 125 °C | 390 |

## ss_hot misses the upper edge

Trimmed at -40 °C, the slow process at 1.14 V lands on code 9, where the ring runs at 1.546 GHz. At
125 °C the same code free-runs at only 1.247 GHz, 19 % slow (4.99 GHz at the input against
6.24 GHz). The divider then divides up to 6.3 GHz at vctrl = vdd/4 and not at 6.4 GHz, so
`fmax_ghz` misses the row by 0.4 GHz (6 %) on the low side. The code trimmed at 125 °C itself
(code 17) reaches 7.2 GHz there, so the cause is the ring's drift with temperature at a fixed code
rather than the divider's own speed. At tt the drift is only 10 % (code 18, 1.570 to 1.409 GHz), and
the upper edge falls from 7.9 to 7.4 GHz.

In the runs above the upper edge moved about as the square root of the free-running frequency (a
little more steeply at ss_hot), so 6.7 GHz at vdd/4 needs the cold-trimmed code to free-run at about
1.37 GHz at 125 °C at ss. That is a drift of at most about 11 % between -40 and 125 °C instead of
19 %. Any of the following would close it:

- Ibias that rises with temperature enough to cut the ring's drift at a fixed code to about 11 %.
- About 7 % more upper range at ss_hot with the own code (7.7 GHz at vdd/4 instead of 7.2 GHz), so
  that the 6 % loss still leaves 6.7 GHz.
- A trim target above 6.24 GHz / 4. The lower edge stayed within 0.3 GHz of its own-code value at
  tt and moved down by 0.6 GHz at ss_hot, but at ff_cold it is already 5.3 GHz against the 5.8 GHz
  row, so a higher target has little room there.

## ff_cold: no running code at 125 °C

At ff, 1.26 V and 125 °C the ring does not keep free-running at any code that the trim tried
(codes 15, 16, 17, 24, 28, 30 and 31), so a part at ff calibrated hot gets no code at all and the
logic would end in CAL_FAIL. The bench reports that run as no range (`fmin_cross_ghz` = 100 and
`fmax_cross_ghz` = 0), so both rows fail at ff_cold. The code trimmed at -40 °C (code 21) runs
normally and divides from 5.3 to 8.4 GHz.

The first version of the trim did not see this. It asked only for four rising crossings after the
3 ns settling time, and it found codes 28 and 29 running at 2.13 and 2.11 GHz, kept code 29, and
reported 5.7 to 9.2 GHz with that code at -40 °C. A 40 ns free run of codes 24 and 29 at 125 °C in
a copy of that run's deck (not committed) gave 7 and 9 rising crossings in the first 11 ns and none
after, with q_p - q_n settling to within 30 nV. The ring starts from the bench's initial imbalance
and dies out, and the trim had timed the last swings of that start. It now also asks for two rising
crossings in the last 4 ns of its 11 ns run, so a dying ring reads as silent, and a run whose trim
finds no running code has no range at all. Why the ring stops at ff and 125 °C was not examined.

## CPU time

The bench now runs up to 16 free-running and 40 driven transients at tt, where the previous deck ran
6 and 28. Weighing each transient by its length, the new deck costs about 1.5 times the previous
one. In a copy of the same tree, the previous deck took 368 s at tt. The new deck took 606 s at tt,
476 s at ss_hot and 390 s at ff_cold, where the failed trim at 125 °C skips the edge searches. These
times come from a machine shared with 4 to 18 other simulations on 8 cores, and two runs at tt with
the same transients took 542 and 606 s. The bench's `minutes` in `signoff/trock.toml` is 26, 2.5 times the
slowest run.

## Drawn block's configuration

`signoff sim signoff/div4.toml div4 --corner CORNER --out build/xtemp/layout_CORNER` runs
`benches/div4_layout.sp` on the same extracted block against the row div4_layout_fmax (at least
6.7 GHz).

| Corner | Own code | Upper edge, own code (GHz) | Other end's code | Upper edge at vdd/4, other end's code (GHz) | fmax_ghz | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 19 | 7.9 | 18 (trimmed at -40 °C) | 7.4 | 7.4 | 432 |
| tt | | | 23 (trimmed at 125 °C) | 8.5 | | |
| ss_hot | 17 | 7.2 | 9 | 6.3 | 6.3 | 354 |
| ff_cold | 21 | 8.4 | none | none | 0 | 221 |

The figures agree with those of `benches/div4.sp` at every corner. The row is met at tt and missed
at ss_hot by 0.4 GHz and at ff_cold for want of a code, for the reasons above. The bench's `minutes`
in `signoff/div4.toml` is 20, 2.8 times the slowest run.

## What was not run

The other way round at ss and ff, the specification's crossings, wire resistance and mismatch were
not run with the other end's code, and the model's locked loop was not run with it either. The
deck's own measurements, including the new check on the trim's last crossings and the choice of
runs by temperature, have no tests with known signals yet.
