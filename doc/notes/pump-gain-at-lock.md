# Pump bench: oscillator gain read off the lock point at ss_hot

The spur scales with the oscillator gain at the control voltage where the loop locks, so the pump
bench first finds that voltage. Its first version ran the kept band at mid-rail and 0.1 V either side,
fitted a parabola and took the gain from the parabola at the lock point. At ss_hot (schematic) the
band locks at 0.468 V, just below the lowest of the three points, and the band's gain there rises from
374 MHz/V in the lower interval to 663 MHz/V in the upper one. The parabola's slope at 0.468 V was
223 MHz/V, so the spur read -72.3 dBc where the gain measured at the lock point gives -70.1 dBc.

The bench now makes a first guess from mid-rail and a point 0.1 V toward the target, then runs the
band 25 mV either side of the guess and takes both the gain and the lock point from those two runs.
That is one oscillator run more than before. At ss_hot the gain is now 294 MHz/V at 0.471 V.
