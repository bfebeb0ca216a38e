# outgate: gate path shortened the clk4 low time

In the first outgate run the low time of out_p was 258 ps at 1.59 GHz, against 314 ps at the input, which is below the specification's 40 % of the period (outgate check deck at tt, schematic). The select NANDs had series NMOS no wider than their parallel PMOS, so the output rose early and fell late, and the split inverter added skew of its own.

We balanced the first NAND (2 um series NMOS, 2 um PMOS), gave the second 3 um series NMOS with 3.9 um PMOS to center the duty after the split, and doubled the cross-coupled pair that aligns out_p and out_n. The shortest pulse at out_p is now 312 ps at tt, 308 ps at ss and 311 ps at ff, with out_n 4 to 6 ps behind out_p.
