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
it, run with `signoff sim signoff/trock.toml BENCH --corner CORNER`.

RESULTS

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
