# Deck measurements: missing inputs read as results

The measurements inside the oscillator, divide-by-4 and divider control decks live in
`benches/measure/`, and the decks pull them in with `.include`. `tests/test_deck_dividers.py` runs the
same files on stand-in waveforms of known frequency, swing and current. The tests with missing inputs
showed two faults in the first version of the files.

A deck whose divider output or tank waveform was missing, or that ran an operating point in place of
the transient, still printed a count. ngspice reports an error for each `let` that names a missing
vector and goes on, so the free-running frequency, the division result and the oscillator frequency
stayed at the 0 that the next line sets. In the divide-by-4 bench that reads as a code that does not
run or an input that does not divide, and the search carries on. The divider control deck printed
`idc_error_pct = ` with no number when R1 or the sweep was missing. signoff voids a run that logs an
ngspice error, but the printed values looked like results.

The divide-by-4 decks take the other-temperature runs as `run_low[1,runs-1]`. With a single run that
range reads backwards over runs 1 and 0, so the cross-temperature figures would have come from the
own-temperature run and an unfilled one.

Each measurement file now checks its inputs first (a transient waveform as long as `time`, R1, Ibias
and a swept Idc, the corner's temperature, at least two runs). When one is missing it prints why and
ends ngspice with `quit 1`, so the bench prints no figures and exits non-zero. With good inputs the
checks change nothing. `signoff sim signoff/trock.toml vco`, `div4` and `div4_ctrl` and `signoff sim
signoff/div4.toml div4` at tt (schematic with the divide-by-4 extracted from its drawn layout) gave
the same figures, logs and tuning table before and after the move.
