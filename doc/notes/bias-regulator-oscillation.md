# bias: the pump reference loop oscillated

The amplifier that holds vdd/2 across Rb drives the gates of the force device and of the ib_cp output, which are cascoded. In the first start-up run of the bias schematic at tt (consumer diodes on every output), the amplifier output swung between 0.38 and 0.59 V and the ib_cp node between 0.67 and 0.76 V, with a period near 1 us, instead of settling. A loop-gain run (the amplifier input broken with a large inductor) gave 38.6 dB of DC gain and only 5 degrees of phase margin at 173 MHz. The node at the top of Rb (24 kohm with the amplifier's input gate) was the second pole.

We made the amplifier's gate line the dominant pole with a 10/5 um NMOS gate capacitor and shrank the input pair to 4/1 um, which lowers the capacitance on the Rb node. The same run now gives 65 degrees at 70 MHz, and the start-up run settles within 50 ns of en rising.
