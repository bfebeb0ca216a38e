# chain: measurement that passed on a dead or missing ring

The chain deck's measurement now lives in four files under `benches/measure/` (`chain_setup`,
`chain`, `chain_tally` and `chain_figures`), which the deck includes in its `.control` loop.
`tests/test_deck_chain.py` runs the same files on stand-in decks whose ring, clk4 and fb are sources
of known frequency, swing and division. Three faults of the old measurement showed up there, and none
of them changed a figure of the bench at tt.

The ring's swing over the last 3 ns was taken as the maximum less the minimum of the ring multiplied
by a mask, so every sample outside the tail read as zero. A running ring crosses zero and the zeros
did no harm, but a ring held to one side did. A stand-in latched at +0.5 V or -0.5 V read a 500 mV
swing and a ring swinging 100 mV about 0.4 V read 450 mV. Both counted as running and then as
miscounted, where the divider's own fault should have been reported as a ring that did not start.
The samples outside the tail are now pushed beyond the other extreme.

A node missing from the run made every `let` that used it fail, and the vectors kept the values of
the run before. With q_n missing, every code read as a ring that had not started and the deck printed
`miscounted = 0`, which passed the specification's row. The measurement now checks that q_p, q_n,
clk4, fb, vdd and vctrl are present after each transient and leaves ngspice with exit code 1 when one
is not.

When no code started its ring, nothing had been counted but the deck still printed `miscounted = 0`
and a free-running range of 0 GHz. It now prints a line without a figure in their place, so the
row `chain_miscount` fails for want of its figure.
