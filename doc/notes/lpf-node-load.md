# Filter: the node's own load was larger than C1/14

The first cut of the filter kept R = 16 kohm and C1 = 9.5 pF, and drew C2 at 0.38 pF on the assumption
that the rest of vctrl carries about 0.3 pF. The loop bench's .ac run at tt (schematic) measured
0.85 pF on vctrl without the filter, most of it in the four varactor groups, whose sources and drains
sit on vctrl. With C2 the node then held C1/7 rather than C1/14.

C1 is now 13.6 pF, fourteen times the whole node (0.85 pF, the wire load and a 0.1 pF C2). We first
cut R to 12 kohm to hold the crossover near 3.6 MHz with the measured oscillator gain of about
420 MHz/V, but the whole transistor loop then rang. From a 150 ps step at tt the phase error swung to
about -80 ps and was still 54 ps over the last 20 cycles of a 360 ns run. With 14 kohm that figure was
47 ps and with 16 kohm 37 ps (three loop bench runs at tt, schematic, otherwise alike). R stays at
16 kohm, four segments of the same rppd that sets the pump current.

The filter now takes about 9,100 um2 of MIM, more than the 7,000 um2 planned for it.
