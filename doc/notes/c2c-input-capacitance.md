# c2c: input capacitance above target

With a 50 fF coupling capacitor and a 2/4 um first stage, each input drew the current of 23 fF at 1.55 GHz and 0.2 V peak (fundamental of the input current, scratch deck at tt, schematic). The Miller capacitance of the first stage, which sits at its trip, dominates the gate node.

A 1/2 um stage brought the input down to 15 fF, but the duty then fell to 41 % at 2.5 GHz at tt and clk4 stopped at ss above 2.2 GHz. We settled on a 1.5/3 um stage behind a 40 fF capacitor, which gives 18 fF per side, a little above the 15 fF target, and still passes 2.5 GHz at ss with 0.2 V peak.
