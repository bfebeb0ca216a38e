# div4: the drawn divide-by-4

`layout/div4.py` draws `analog/div4.spice` with the kit's own PCells (nmos, pmos, rppd and cmim from
SG13_dev) placed at fixed coordinates, and joins them with straight wires and via stacks. It writes
`build/layout/div4.gds`, which is never committed:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/div4.py
    python3 layout/plot_div4.py

The second line redraws `doc/div4_layout.png` from that GDS. Before it writes the GDS, the script
checks that no two nets touch on any layer that it drew, so a routing slip stops the script instead
of showing up as an LVS mismatch.

## Floorplan

The four latches stand in a row in the order of the ring, one column of 8.5 um each. Every column is
mirror-symmetric about its own vertical axis: the left half (pair device B and load P) drives the
`_p` output and the right half (A and N) the `_n` output, and the clocked tail sits on the axis with
the node between tail and pair on an axis riser. From bottom to top the block holds:

- the two tail sources XMTSN and XMTSP (16 fingers of 8 um each) side by side above a vss tie rail,
  the replica XMNR and the hold replica's source XMHS beside them, and the hold replica's tail finger
  XMHT below the rail,
- the tail-gate MIMs XCTN and XCTP (25 um) with their rppd XRTN and XRTP under the sources,
- a band of Metal4 tracks for nbias, tsn, tsp and the tail gates gtn and gtp,
- the clocked tails (8 um fingers) and the pairs, inside a p+ guard ring with a vss rail between them,
- a band of tracks for the ring's outputs and for ga and gb,
- the PMOS loads in one n-well, with the load-bias diode XMD and the replica's PMOS XMPR at its right
  end and a vdd well-tie rail on top,
- the two coupling resistors XRA and XRB, 38 um of rppd each, lying along the row above the loads.

The clock's MIMs XCA and XCB (14 um) stand at the left edge, where clk_p and clk_n come in from the
tank. The clock reaches the tails only through XCTN and XCTP, and each tail-gate track (gtn for
latches 1 and 3, gtp for 2 and 4) is entered at its MIM's end. The decoupling MIM XCD
(20 um) stands on the right. The two dummy MIMs on i_p and i_n sit above the band of ring tracks
between latches 2 and 3, where the i tracks run, so each top plate lands straight on its own track
and the bottom plates share one Metal5 strap down to the vss rail.

Inside a device Metal1 and Metal2 join the fingers. Between devices every net rises on Metal3 to a
horizontal Metal4 track of its own. The MIMs' top plates come down through TopVia1, Metal5 and Via4.
The ring's tracks are 0.2 um wide at a pitch of 1.0 um, because at minimum pitch their coupling
slowed the ring by about 9 % (`doc/notes/div4-track-coupling.md`).

| Port | Layer | Where |
|---|---|---|
| clk_p, clk_n | Metal4 | left edge, at the MIMs' top-plate tabs |
| vbiasp, i_p, i_n, q_p, q_n | Metal4 | right end of each net's track |
| vdd | Metal1 | well-tie rail above the loads |
| vss | Metal1 | tie rail between the two tail sources |

## Size and wiring

The block measures 90.6 x 79.2 um, and signoff reports `div4.area_um2` = 7173.9 (6802.6 with the
tail sources in 2 um fingers, 3308.9 before the replica bias and the second tail source). The wiring
figures below are those of an earlier drawing. Magic's extraction
(the pex step of `signoff run signoff/div4.toml`, capacitance only) gives 180.5 fF of wiring in all
(`div4.wiring_fF`).
The nodes that set the ring's speed carry the following, where the schematic had estimated 2 fF on
l1 and l3 and 4 fF on i and q.

| Net | Wiring (fF) |
|---|---|
| l1_p, l1_n | 5.8, 5.5 |
| i_p, i_n | 7.8, 7.2 |
| l3_p, l3_n | 6.1, 5.5 |
| q_p, q_n | 8.2, 8.5 |
| ga, gb | 13.6, 17.0 |
| clk_p, clk_n | 19.7, 19.0 |
| ts | 44.5 |

About 2 fF of each output's wiring lies inside its own devices, 1 fF to the tail node and 1 fF to
vdd, where the drain fingers sit between source fingers. The q tracks are the longest, since q runs
back from latch 4 to latch 1 across the whole row. gb carries 3.4 fF more than ga because XCB sits
below XCA, so its riser climbs past the tails to reach the band.

## Extracted bench

`signoff/div4.toml` holds the drawn block alone against the specification's row `div4_layout_fmax`
(at least 6.7 GHz). Its bench `benches/div4_layout.sp` is the schematic's deck `benches/div4.sp`
without the search for the lower edge: it trims Ibias on the free-running ring with vctrl at mid-rail
as the calibration does, then drives the divider at 0.25 V a side through 100 ohm and finds the
highest divided input at vdd/2, 3vdd/4 and vdd/4, within 0.1 GHz. The lower edge is not searched on
the extracted block. The bench then trims again at the other temperature extreme and divides at the
corner's temperature with that code (`fmax_cross_ghz`, `doc/notes/div4-temperature.md`), which
gates nothing here; the loop's configuration holds those runs to rows of their own.

The table below was taken with the DAC base of 13 units, before the bench had its
cross-temperature runs. The extracted figures come from `signoff sim signoff/div4.toml div4 --corner
CORNER`. The schematic figures come from the same deck on the schematic with the estimated wire loads
that it carried before the drawing (its `Cw` capacitors), run through a scratch copy of that
configuration. The CPU times were taken on a shared machine with other simulations running.

| Corner | Source | Code | Free-running (GHz) | vdd/4 (GHz) | vdd/2 (GHz) | 3vdd/4 (GHz) | fmax_ghz | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | extracted | 21 | 1.566 | 7.9 | 8.0 | 8.0 | 7.9 | 206 |
| tt | schematic | 16 | 1.553 | 8.3 | 8.4 | 8.5 | 8.3 | 84 |
| ss_hot | extracted | 18 | 1.553 | 6.8 | 6.9 | 7.0 | 6.8 | 171 |
| ss_hot | schematic | 14 | 1.583 | 7.3 | 7.4 | 7.5 | 7.3 | 72 |
| ff_cold | extracted | 26 | 1.567 | 8.6 | 8.7 | 8.7 | 8.6 | 227 |
| ff_cold | schematic | 21 | 1.565 | 9.0 | 9.1 | 9.2 | 9.0 | 100 |

The drawn divider meets the row at every corner, but at ss_hot only by one step of the search: 6.8
GHz divides at vdd/4 and 6.9 GHz does not. Shaving wiring off the ring does not buy much there,
because the trim then picks a lower code and the ring's bias falls with it. The trim lands four to
five codes higher than on the schematic, and at ff_cold the calibrated code is 26 of 31.

## Free-running speed against the schematic

A short deck of the same kind (in `build/layout/freerun/`, not committed) ran the ring with the clock
held at its common mode through 100 ohm and vctrl at vdd/2, and timed ten periods from the third
rising crossing of q_p over q_n. Each corner ran the same deck twice, once with the extracted netlist
and once with the schematic and its estimated wire loads. The table gives the extracted frequency in
GHz and, in parentheses, its ratio to the schematic's.

| Code | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 0.697 (0.871) | 0.730 (0.860) | 0.670 (0.890) |
| 16 | 1.356 (0.877) | 1.457 (0.870) | 1.225 (0.892) |
| 31 | 1.955 (0.883) | 2.133 (0.881) | 1.729 (0.894) |

The drawn ring runs at 0.86 to 0.89 of the schematic's speed, a little slower at low codes and at
ss_hot, so a given frequency needs a higher code.

## Checks and what was not run

`signoff run signoff/div4.toml --only lock,drc,lvs,pex,faults` passes on the layout as it stands: zero
DRC errors in the kit's KLayout deck (density and antenna rules are not run on this cell), an LVS
match, and the planted fault `tests/faults/div4_open_pair_gate.patch`, which leaves the gates of the
four B pair devices open and is caught by LVS. The row's figures are the three `signoff sim` runs
above. The whole `signoff run signoff/div4.toml` passed once, on the drawing before the dummy MIMs
moved to the middle of the block, with 7.8, 6.8 and 8.5 GHz at tt, ss_hot and ff_cold. Wire
resistance was not extracted, mismatch was not simulated, and the lower edge of the divided range and
the crossings of the specification were not run on the drawn block.

The schematic `analog/div4.spice` no longer carries its estimated wire loads (the `Cw` capacitors),
since LVS refuses ideal elements and the extraction now gives the wires. A configuration that lists
div4 without its layout therefore simulates the schematic with no wire load at all.

## Tail sources in 8 um fingers

Magic gives every finger a transistor of its own in the extracted netlist, so the two tail sources
in 64 fingers of 2 um each put 128 of the block's 236 MOSFETs into every simulation that holds it.
They are now 16 fingers of 8 um each, and so are the devices that mirror them: the replica XMNR (one
finger) and the hold replica's source XMHS (two). Every device on nbias has the same finger, so the
mirror ratios are finger counts as before, and 8 um stays below the width where a single finger
stops scaling (`doc/notes/cp-wide-finger-clamp.md`). The extraction now holds 131 MOSFETs. The
sources stand side by side above the vss rail, each with its drain bar risen to a Metal4 track of its
own (tsn and tsp), and the region below the rail is 2.5 um shorter for the second source gone from it.

Before the redraw, a scratch copy of the extracted netlist with the nbias fingers taken together in
fours (8 um) ran the free-running chain at code 16 at 1.6271 GHz against 1.6300 GHz, and an
oscillator run and a driven run of the model bench in 0.62 and 0.75 of the time. The same scratch copy
with the latches' 2 um fingers also taken together in pairs ran 1.6 % slower and gained only about
12 % more, so the latches keep their fingers.

`signoff run signoff/div4.toml` on the redrawn block (DRC and LVS clean, spec in 276 s on three cores
against 13 minutes before):

| Corner | fmax_ghz | free_ghz | own_code | Before: fmax_ghz, free_ghz, own_code |
|---|---|---|---|---|
| tt | 8.2 | 1.5502 | 17 | 8.1, 1.5533, 17 |
| ss_hot | 7.4 | 1.5507 | 17 | 7.4, 1.5540, 17 |
| ff_cold | 8.8 | 1.5487 | 19 | 8.8, 1.5539, 19 |

The "before" column is the clean-clone run of 62fb236.

