# Loop bench: the phase step was not the one asked for

The loop bench places the reference from an open-loop run of the same deck, so that the loop starts
with a 200 ps phase step. In the first swap runs the step came out at 680 and 840 ps instead.

Two things were wrong. The reference ran from t = 0 in both runs, and its edges changed ngspice's time
steps. The oscillator's start-up decides which of the 32 divider phases fb settles in, and that choice
turned on the difference, so fb in the loop run was no longer where the open-loop run had put it. Then
the detector was enabled at a fixed 30 ns, just before an fb edge with no reference edge beside it,
so dn stayed on for almost a whole period and pulled vctrl down before the first comparison.

Now no reference edge reaches the circuit before the detector is enabled, which keeps the two runs the
same simulation up to that point, and the detector is enabled half a period ahead of the first compared
fb edge. In the all-behavioural loop at tt the first phase error is then 199 ps for a 200 ps step.
