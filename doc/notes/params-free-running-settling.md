# Model parameters: the free-running divider follows the converter slowly

With the oscillator off and the divider started from a kick, clk4 at code 16 and vctrl = 0.6 V ran at 1.711 GHz in the first 5 ns and settled at 1.595 GHz after about 35 ns, 7 % lower. The converter's input coupling nodes and its duty-cycle integrator settle over that time and load the divider's outputs differently as they go. The same happens after every change of code. At codes 1 and 2, stepped every 4.5 ns after a 30 ns warm-up, the chain read 0.797 and 0.813 GHz, while each code held for about 30 ns read 0.840 and 0.883 GHz. The runs were scratch decks of the free-running chain at tt (schematic). The calibration waits eight clk_half cycles (about 80 ns) before it counts, so the settled figure is the one the model needs, and a count read a few nanoseconds after a step is one or two codes slow.

A settled run of every code at three control voltages would cost about 20 CPU minutes a corner, so the model bench does it in two parts. It runs the chain once at each control voltage, spends the first 30 ns at code 0 and then steps through the 32 codes for 4.5 ns each, with a small kick into the first latch at every step. This sweep gives the shape of the curve, dead codes included. A second run at mid-rail holds codes 10, 20 and 31 for 27 ns each, and the sweep is scaled by the ratio of settled to swept frequency, interpolated between those codes (code 0 of the sweep is already settled). Where the sweep jumps by more than 10 % or reads zero, the codes around the jump are run again, each for 27 ns from its own start, and taken as they are.

The frequency is read from clk4 in the last 3 ns of each step and scaled by the number of clk4 periods between fb edges of the same direction, so a divide-by-8 that miscounts shows in the figure. Near 2 GHz an fb edge lands close to a clk4 edge, and whole counts between fb edges then jumped between 7 and 9 and made the top codes look up to 8 % slow. The clk4 periods are now counted with their fractions at both ends, which reads 8.00 for a correct divider whatever the phase.
