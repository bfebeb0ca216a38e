# Pump bench: the oscillator's swing on vctrl hid the reference ripple

The pump bench runs the locked detector, pump and filter with the oscillator running on its varactors,
so vctrl carries the loop's own load. In the first run at tt (schematic) vctrl swung 35 mV peak to peak
inside every reference period. Its spectrum over the last four periods held 13 mV at twice the
oscillator frequency (12.5 GHz), 3 mV at four times it and 1.4 mV at the oscillator frequency. That is
the tank's swing reaching vctrl through the gate capacitance of the varactors, mostly in common mode.

The first measurement sampled vctrl at 128 points a reference period (25 GHz). The 25 GHz component
folded down to about a third of the reference frequency, and the reference component read 230 to
720 uV depending on which four periods were taken. The spur was -66.5 dBc.

The bench now averages vctrl over one oscillator period (a 32nd of the reference period) before it
samples, and corrects the result for the average's 0.16 % loss at the reference frequency. The same
four windows then read 227 to 250 uV, and an average over two oscillator periods reads the same to
0.1 uV. A test with the three oscillator components on a known ripple checks the average
(`tests/test_pump.py`).
