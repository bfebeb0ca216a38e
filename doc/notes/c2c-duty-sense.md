# c2c: sense path reported the wrong duty

The first AC-coupled sense inverter saw its input swing between about 0.2 V and 1.05 V, so its NMOS stayed partly on in the low phase. Its output rose in about 100 ps and fell in 25 ps, its average read about 4.5 points low, and the loop settled clk4 at 45.5 % (scratch deck at 1.55 GHz and tt, schematic). At ss and 2.5 GHz a low duty left the sense input above the trip for the whole period, which drove the loop the wrong way.

We raised the coupling capacitor from 24 fF to 80 fF, buffered the sense output with a second inverter ahead of the 50k low-pass filter, and now take the bias of the sense input from a replica of the sense inverter rather than from a divider. The c2c check deck now settles at 49.4 % at tt.
