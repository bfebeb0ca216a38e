# Output bench: restart sweep too coarse for the gate's early clear

The output gate freezes its reference branch when ref_loss rises and clears it only after the loss
delay, so a reference that restarts just before the flag still gives a whole pulse. The output bench
checks this with a sweep of restart edges from 1 ns before to 1 ns after the flag's rising edge, in
bypass. On the schematic the restart pulse is either absent (the flag came first) or longer than 1 ns
at every corner, and the border between the two lies 0.05 to 0.15 ns ahead of the flag.

The first sweep stepped 0.1 ns over the first 0.4 ns ahead of the flag. With the early clear planted
(`tests/faults/outgate_early_clear.patch`, applied to a copy) it caught the fault at tt (223 ps, 35.5 %)
and ff_cold (126 ps, 20.0 %) but not at ss_hot. There the planted gate gave no pulse for a restart
0.3 ns ahead of the flag and a 294 ps pulse (46.8 %) for one 0.4 ns ahead, because the window in which
a cut pulse can appear is only about 0.15 ns wide at each corner.

The sweep now steps 50 ps from the flag's edge to 0.4 ns ahead of it. With the patch applied the
bench sees a runt and reads 0 % at tt and ss_hot, and 20.0 % (126 ps) at ff_cold. The gate as
designed still reads 49.5 % at tt, 48.6 % at ss_hot and 49.1 % at ff_cold.
