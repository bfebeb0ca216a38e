# div4: grounded clocked tails latch up at ff

The first cut used the latch of "An Ultra-Wideband Self-Calibrating Frequency Divider for Multi-GHz PLL Applications" (Section II) as drawn, with each clocked tail grounded. In free run the tails sit at the clock's common mode, so their current is set by vdd/2 and the NMOS threshold while the loads follow Idc. A scratch free-running sweep of that schematic at ff (1.26 V, -40 C) showed no oscillation below Idc = 240 uA, because the ring settled with alternate latches fully on and fully off, and at 240 uA it already ran at 2.1 GHz, so 1.56 GHz was out of reach. At ss the same ring stopped oscillating above 180 uA for lack of gain.

We fixed it by tying the four clocked tails to one shared source that copies Idc (MTS in `analog/div4.spice`). The ratio of tail to load current no longer moves with the threshold, and the free-running ring now runs on every code at tt, ss and ff.
