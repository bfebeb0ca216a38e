# c2c: duty loop resting at the wrong end above 2.5 GHz

With the two-pair front end (`doc/notes/c2c-small-swing.md`) the mirror stage pulls s2 down faster than its mirror pulls it up, so above 2.5 GHz clk4's high phase grows to about 65 % of the period. At ss_hot code 28 (2.68 GHz, 0.32 V peak to peak across the divider outputs) the low phase was then too short for the clock gate of div8, which passed 13 of 29 clk4 pulses (scratch chain deck, schematic).

The duty loop had been parked with its sense input below the sense trip, so it rested with vb low. That end raises the trip of the first inverter and lengthens the high phase further. With the trim legs held at vdd/2 or at vdd, the same code counted every edge. We now park the sense input a few millivolts above its trip (replica PMOS 1.2 um in place of 0.8 um). The loop rests with vb high, which shortens the high phase. From the driven divider at 1.55 GHz the loop still reaches its end point from this resting end (`doc/notes/c2c-loop-speed.md`).
