# Deck measurements: failed inputs that still printed a figure

The measurements of the c2c, div8, refdiv2, pfd_cp, outgate and output benches live in
`benches/measure/`, and each deck includes its own file. `tests/test_deck_pump_output.py` runs the
same files on stand-in decks with sources of known frequency, width and current. Three of the old
measurements gave a number from an input that should have failed.

ngspice's `min()` and `max()` in a `.meas param` expression return the other argument when the
first one is a failed measure, where a sum or a product of a failed measure fails. With one div8
output held below vdd/2, `fb_ratio_min` read 1.0 and `fb_ratio_max` 8.0 on the stand-in while
`ratio_a` printed `failed`. signoff voids such a run because other lines use the failed measure,
but the printed worst was still wrong. Each worst in `div8.ngspice` now adds zero times the sum of
its inputs, so it fails with any of them. The skews in `pfd_cp.ngspice` use `max()` the same way
and got the same guard. The figures of a working run are unchanged.

The outgate pulse script started its shortest width at 1 s and printed it even when out_p never
crossed vdd/2 twice, so a dead output read as a 1e12 ps pulse and passed the specification's 251 ps.
The script now prints a line without a figure and leaves ngspice with exit code 1 when there is no
whole pulse.

The same script found a crossing only where two samples had opposite signs about vdd/2, so a sample
exactly at vdd/2 hid the edge. A stand-in whose rising edge rests at vdd/2 for 10 ps read 500 ps (the
pulse before it) instead of 210 ps. A sample at vdd/2 now counts as above it, as in
`benches/outputmeas.py`. The runt check also took the output to start on the low rail, so an output
that started at vdd/2 and fell counted a runt and read 0 ps. It now waits until the output first sits
on a rail, again as `outputmeas.py` does.
