# chain: ring latched at the operating point

The chain deck starts every code from the operating point and kicks the ring with 10 mV across the divider outputs. At ff_cold a code now and then does not start: the kick decays below a nanovolt and clk4 never moves, while the codes on either side run at full swing. It was code 2 in one version of the deck and code 3 in others (schematic, mid-rail vctrl), and the code moved with changes as small as a junction perimeter in c2c.

The cause is in the divide-by-4, not in the count path. At those codes the operating point that ngspice finds is not the balanced point of the ring (every latch output near 0.97 V) but a second, stable one: both outputs of latches 1 and 3 at 0.16 V, both outputs of latches 2 and 4 at vdd, and the tail node at 0.11 V. Latches 1 and 3 then hold the pairs of latches 2 and 4 off, and the loads pull those outputs to vdd, which holds latches 1 and 3 down. The state is common mode, so a differential kick cannot leave it. We first took the decay for a time-step effect, because an early deck without a step ceiling showed it, but the logs of every run that missed a code show this state at time zero.

There is no fix in c2c or div8. The deck reports such a code as a ring that did not start and does not count it as a miscount. Whether a start of the divider from rest (reset, div_en) can land in the state, and whether a running ring can fall into it when the code changes, has not been simulated. The divider needs its own way out of it, which belongs with its repair for the drawn layout.

One tail source a clock phase has since removed the state (`doc/notes/div4-cross-temperature.md`), and the div4 bench starts the drawn ring from it and from 0 V at every corner (`doc/notes/div4-start.md`).
