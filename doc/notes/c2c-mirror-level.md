# c2c: clk4 stuck high at small swings above 2.5 GHz

The mirror stage of the converter (`doc/notes/c2c-small-swing.md`) first had a 4 um diode and a 3.6 um output device. At ss_hot the diode needs 0.69 V of gate drive at 150 uA, so its node x sat at 0.45 V, below the trip of the inverter that follows, and the 10 % shortfall pulled s2 down to 0.36 V at the operating point. While the stage switches fully this does not matter. At 0.25 V peak to peak across the inputs and 2.7 GHz it does not switch fully, and s2 (0.13 to 0.96 V) spent most of the period below the trip. clk4 was then high for 75 % of the period (276 of 370 ps), its low phase never took div8's clock gate below 0.89 V, and fb stopped (div8 deck with c2c at ss_hot, 50 uA bias, schematic).

The mirror is now 8 um with a 7.6 um output device (5 % short). x sits higher, near the trip, and the same deck gives these duties with 0.25 V peak to peak at the input, the trim loop still at its resting end:

| Corner | 0.75 GHz | 1.55 GHz | 2.7 GHz |
|---|---|---|---|
| tt | | 47.8 % | |
| ss_hot | 49.7 % | | 44.7 % |
| ff_cold | 49.0 % | | 44.5 % |

With no input, clk4 still sits at vdd at the operating point at all three corners.
