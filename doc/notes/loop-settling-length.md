# loop: settling run too short for the preset's frequency error

With the divide-by-4's tail gates on a replica bias, the loop bench's first run at tt
(`signoff sim` of the loop bench inside the CI run of efc801a) read 51.8 ps over the settling run's
last 20 cycles, against the specification's 50 ps. The preset takes vctrl from 6 ns oscillator runs,
which read band 4 about 0.35 % fast at tt against the settled chain (`frequency_error_ppm` -3477,
vctrl 0.690 V at the preset and 0.761 V at lock). The loop then spends its first 80 cycles pulling
in, and the last-20 window of the 100-cycle run still held the end of that tail: 53 ps at cycle 80,
47 ps at cycle 85, then 26 to 27 ps over the last ten cycles. At ss_hot (47.4 ps, static 46.2 ps)
and ff_cold (11.0 ps) the error had settled inside the run.

The settling run now lasts 130 reference cycles, so the window sits on the settled error. This adds
about 0.6 CPU minutes a corner. A closer preset would shorten the pull-in, and is left as it is,
because the preset stands for what the sequencer gives the loop at the end of its band search.
