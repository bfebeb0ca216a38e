# Filter: the node's own load was larger than C1/14

The first cut of the filter kept R = 16 kohm and C1 = 9.5 pF, and drew C2 at 0.38 pF on the assumption
that the rest of vctrl carries about 0.3 pF. The loop bench's .ac run at tt (schematic) measured
0.85 pF on vctrl without the filter, most of it in the four varactor groups, whose sources and drains
sit on vctrl. With C2 the node then held C1/7, and the oscillator gain came out near 420 MHz/V rather
than 330, so the phase margin fell.

C1 is now 13.6 pF, fourteen times the whole node (0.85 pF, the wire load and a 0.1 pF C2), and R is
12 kohm, three segments of the same rppd that sets the pump current. That gives a crossover near
3.6 MHz, a zero near 1 MHz and about 58 degrees of margin with half a reference period of delay. The
filter now takes about 9,100 um2 of MIM, more than the 7,000 um2 planned for it.
