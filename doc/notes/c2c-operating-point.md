# c2c: duty loop held clk4 at mid-rail at the operating point

The first converter closed its duty loop through a low-pass filter taken straight from clk4. With no input the loop has nothing to average, so at the operating point it settles with the whole inverter chain at its trip and clk4 near 0.6 V. With div8 on clk4 the operating point then failed at tt: gmin and source stepping failed and the transient fallback stopped with a time step too small (scratch deck of c2c and div8 from the schematic).

We now feed the sense inverter through an 80 fF capacitor and park its input a few millivolts below its trip. With no input the loop rests at one end of its range and clk4 sits at a rail, and the operating point of c2c with div8 converges at tt, ss and ff.
