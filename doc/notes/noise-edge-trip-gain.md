# Noise budget: edge jitter read at the trip point was a hundred times high

The reference buffer and the prescaler's clock gate enter the budget as timing noise on one edge a
reference period. The first version held each block's input at its DC trip point, ran `.noise` on the
output and divided that by the output slew of a real edge. In a scratch run at tt (schematic) this gave
2.1 ps rms from the reference buffer and 0.9 ps from the clock gate, far above everything else.

At the trip point the two inverters of ref_buf have a small-signal gain near 290, and the gate chain
near 230. A real edge passes through that region in a few picoseconds and gains only the ratio of its
output slew to its input slew (about 1.1 for ref_buf), so the first stage's noise was amplified some
two hundred times more than it is on a real edge.

The budget now refers the noise to the block's input (ngspice's `inoise_spectrum`) and divides it by
the slew of the input edge. Only the band where the small-signal gain still exceeds the edge's own gain
is counted (3.2 GHz for ref_buf, 6.3 GHz for the gate), and the part above half the reference rate is
folded into the band as sampled noise. The same scratch run then gave 15 fs and 7 fs.

The DC sweep that finds the trip point crawled through gmin stepping on the flops' dynamic nodes (15 s
of CPU for the gate alone). A 10 Gohm `rshunt` on the edge decks brings both sweeps to a few seconds.
