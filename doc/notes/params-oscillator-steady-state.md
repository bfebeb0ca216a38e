# Model parameters: the tuning curves read before the oscillator had settled

The first tuning runs for the model started the oscillator from its operating point with a 50 mV kick and read the frequency 1 to 3 ns later, as the oscillator bench did. At tt, band 3 at vctrl = 0.6 V read 6.245 GHz there, while a 40 ns run of the same deck was still rising at 35 ns and headed for about 6.280 GHz. Two groups of nodes cause the creep. The varactor gates and the divider's clock coupling nodes are AC-coupled through 20 kohm, so they keep their operating-point charge when the tank starts to swing and relax over 20 to 30 ns. The divider's tail node and the oscillator's tail settle within 3 to 5 ns. The kick itself also leaves the two sides' gates up to 40 mV apart.

In steady state no DC current flows in the coupling resistors, so every coupled node averages exactly its bias node (the gates of the low group average bias_low, the high group top, and the divider's ga and gb average vbiasp). The model bench now starts each tuning run with those nodes charged so that this holds, taken from the run before, and with both tails at their running levels. A run whose coupled nodes are still more than 10 mV off, or whose tails moved more than 20 mV, is repeated from the corrected start. The first point of every band starts from a settled point of band 3, and each later point from the two before it. With the corrected start, a 12 ns run stays within 0.01 % of 6.2796 GHz from 5 ns on, where the uncorrected run needed over 40 ns (scratch decks at tt, schematic).

The limits are now 5 mV for the coupled nodes and 10 mV for the tails, and vctrl starts below its setting so that its mean sits on it, as in the oscillator bench (`doc/notes/tuning-agreement.md`).
