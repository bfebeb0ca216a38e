# Closing the loop block by block

The loop was first closed in ngspice with every block replaced by its stand-in from
`benches/behavioural/` (`python3 benches/pll.py loop --behavioural ...`), and the blocks were then
swapped for their transistors. Each row below is one run of the loop bench at tt on the schematic,
with the blocks named in the first column as transistors and the rest as stand-ins. The phase step and
run length of the early rows differ from the final bench, which is why the start errors differ.

| Transistor blocks | Start error | Lock error | Correction | Result |
|---|---|---|---|---|
| none | 187 ps | 17.6 ps | 88 % | locked |
| vco | 193 ps | 15.0 ps | 97 % | locked |
| vco, div4, div4_ctrl | 200 ps | 13.8 ps | 93 % | locked |
| the three above and bias | 201 ps | 26.4 ps | 84 % | locked |
| the three above and lpf (first cut, 16 kohm and 9.5 pF) | 200 ps | 12.3 ps | 91 % | locked |
| the three above and cp | 838 ps | 92.8 ps | 73 % | bench fault, then 149 ps, 34.0 ps, 78 %, locked |
| the three above and vwin | 679 ps | 69.8 ps | 78 % | bench fault, then 150 ps, 33.8 ps, 90 %, locked |
| the three above and pfd | 151 ps | 38.4 ps | 64 % | locked, with a static error growing to about 40 ps |
| every block (filter at 12 kohm and 13.6 pF, 400 ns run) | 214 ps | 31.1 ps | 74 % | locked |
| every block (final filter at 16 kohm and 13.6 pF, 360 ns run) | 150 ps | 36.7 ps | 95 % | locked |

Three swaps broke something.

The cp and vwin swaps started from 840 and 680 ps instead of the 200 ps asked for. The cause was in
the bench, not the blocks. `doc/notes/loop-start-phase.md` has the cause and the fix, and both swaps
lock from a 150 ps step once the bench was mended.

The pfd swap settles to a static phase error near 40 ps. The stand-in pump switches on the logic
threshold of up and dn, while the detector's drivers are deliberately ratioed for the transistor pump's
steering switches (`doc/notes/pfd-steering-charge.md`). So the stand-in turns the detector's unequal
edges into a net charge every cycle. With the transistor pump behind it the aligned charge is 0.42 fC
a cycle (`benches/pfd_cp.sp` at tt), about 3 ps, so the detector is judged with its own pump, in the
whole transistor loop.

With the filter in the first cut, the swaps of the node's real load (varactors, pump, comparators)
held vctrl at C1/7 rather than C1/14, which `doc/notes/lpf-node-load.md` describes.
