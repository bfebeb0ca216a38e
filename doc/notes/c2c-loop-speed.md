# c2c: duty loop slower than the calibration's settling time

The calibration changes the Ibias code and then allows 8 clk_half cycles (about 80 ns) before it counts, so nothing in the converter may need longer than that to settle. The duty loop had a 0.5 pF integrator and a 7.5 ns sense filter, a crossover near 5 MHz. Driven by the divide-by-4 at 6.24 GHz at tt (the c2c deck), clk4's duty read 46.5 % at 40 ns, 47.0 % at 80 ns and 48.0 % at 300 ns, so the loop was still a point away from its end at 80 ns.

The integrator is now 0.1 pF and the filter 2 ns (50k with 40 fF), which moves the crossover to about 25 MHz and the filter pole to 80 MHz. The same deck reads 48.6 % at 40 ns and 48.1 % at 80 ns. The loop settles near 48 % rather than 50 %. We have not traced the last 2 points (the sense inverters' own rise and fall mismatch is the likely cause), and they leave the output well clear of the 40 % that the output gate needs.
