# Trock

Trock is an integer-N LC clock generator for IHP SG13G2 at 1.2 V. It multiplies a 191 to 199 MHz
reference by 32 in a 6.112 to 6.368 GHz complementary LC oscillator, divides that by four in a
self-calibrating dynamic-latch divider, and delivers a glitch-free differential 1.528 to 1.592 GHz
clock with disabled, locked and reference bypass modes, a lock flag and a reference-loss flag.

The divide-by-4 is what sets the design apart. Its four dynamic latches with load modulation are
biased by a control unit that gives Idc = Ibias + Vctrl/R1, so the divider's own oscillation follows
the oscillator across a band, and Ibias is trimmed at start-up by counting the divider while it
free-runs with the oscillator off.

```
 ref_in ─► refdiv2 ─┬─ ref_buf ─► pfd ─ up/dn ─► cp ─► vctrl ─┬─► vco ◄─► coil (pi model)
                    │              ▲ fb                lpf   ├─► vwin ─► hi, lo    │ tank p/n
                    │            div8 ◄─ clk4 ─ c2c ◄──────── div4 ◄─ vbiasp ─ div4_ctrl ◄─ vctrl, ibias[4:0]
                    ├─ ref_buf ──────────► outgate ─► out_p / out_n, pll_on, ref_on
                    └─ clk_half ─► control logic (not built yet)
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, and `analog/trock_analog.spice`
wires them. The control logic, the real-number model, the drawn divider and the OpenROAD flow are not
built yet. They stand in `signoff/pending` with the rest of what is open.

## Results

All figures below come from the schematic (no layout is extracted yet). Each names the bench that made
it. They were read from `spec/values.csv` of `signoff run signoff/trock.toml` as `.ci/run` calls it,
except the loop's power at ss_hot and ff_cold, which the loop bench printed under
`signoff sim signoff/trock.toml loop --corner CORNER` (the power row holds at tt only).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Oscillator lowest frequency | at most 6.112 GHz | 5.789 | 5.791 | 5.718 | `vco` |
| Oscillator highest frequency | at least 6.368 GHz | 6.686 | 6.814 | 6.489 | `vco` |
| Band overlap | at least 20 % | 57.0 | 56.1 | 61.1 | `vco` |
| Divide-by-4 range at the calibrated code | 5.8 to 6.7 GHz | 5.0 to 7.5 | 5.0 to 7.5 | 5.0 to 7.5 | `div4` |
| Idc against Ibias + Vctrl/R1 | at most 10 % | 1.14 | 3.34 | 6.96 | `div4_ctrl` |
| Loop phase error, last 20 cycles | at most 50 ps | 36.7 | 41.0 | 22.9 | `loop` |
| Loop count error | 0 | 0 | 0 | 0 | `loop` |
| Share of a 150 ps step removed in 10 cycles | at least 10 % | 94.7 | 119.3 | 82.6 | `loop` |
| Power of every analog block, locked | at most 36 mW at tt | 6.66 | 5.04 | 8.79 | `loop` |
| Shortest output pulse in the gate's deck | at least 251 ps | 312 | 308 | 311 | `outgate` |
| Pulse after a reference restart before ref_loss | at least 251 ps | 1103 | 1535 | 830 | `outgate` |

The loop figures come from the whole loop with every block as transistors, started near lock with a
150 ps phase step, on the schematic. The pump current, the oscillator gain and the load on vctrl that
the loop bench printed at tt were 152 uA, 423 MHz/V and 0.85 pF. The divide-by-4 range is the whole
sweep of its bench (5.0 to 7.5 GHz in 0.1 GHz steps, vctrl at vdd/2), so the range is at least that
wide there. The last
`signoff run` ended in SIGNOFF OPEN: every failed row stands in `signoff/pending`.

Rows that are not met or not built yet, with the reason for each, are listed in `signoff/pending`.

## Running

The main job is the whole transistor loop at the typical corner. It presets the band, the Ibias code
and vctrl from short block runs, starts the loop near lock with a phase step, and prints its figures
and the table in `spec/table.md`:

    make loop

The unit tests of the project's own measurements:

    make test

`make blocks` runs every block bench at one corner, `make signoff` runs the whole sign-off, and
`.ci/run` does what CI does (tools, tests, sign-off on every configuration in `signoff/`, and the open
items).

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and
pytest, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every
figure against the locked limits in `signoff/trock.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, the coil model and `trock_analog.spice`, which wires them |
| `benches/` | ngspice decks, the loop bench `pll.py` and its measurements, behavioural stand-ins |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests of the measurements, with their input cases |
| `doc/` | design review table, a description of the logic still to be built, and design notes |
