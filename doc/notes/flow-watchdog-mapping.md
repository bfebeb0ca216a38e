# flow: watchdog path over fb2 after routing

The flow times fb2 at 625 MHz (1.6 ns) at the slow Liberty corner (1.08 V, 125 C) with a 5 % derate
and 50 ps of clock uncertainty. The first routed run mapped the logic with the flow's default ABC
speed script and missed setup on fb2 by 0.16 ns (6_final.odb with its extracted SPEF, timed in
OpenSTA). The worst path ran from the watchdog's clk_half synchroniser through the edge compare and
the gap counter's saturating increment into `quiet_over`, nine cells deep. Repair after the clock
tree and after global routing took it only from -0.20 to -0.16 ns, since the loss is in logic depth
rather than in loads or wires.

The speed script gave the same netlist with ABC delay targets of 0.7, 1.0 and 1.6 ns, so the target
was no lever. The area script maps the same logic about 0.25 ns shorter on this path (-0.32 against
-0.06 ns at synthesis, ideal clocks and no wires) and saves 8 % of the cell area. `flow/config.mk`
now sets `ABC_AREA = 1`. The routed path then met with 0.08 ns to spare on the platform's grid, and
with 0.03 ns on the final floorplan (`doc/notes/flow-density.md`), where it is still the worst setup
path of the design. Raising `SETUP_SLACK_MARGIN` from 0.05 to 0.15 ns lets repair push it further
(0.077 ns), and the bench's run (`signoff sim signoff/trock.toml flow`), with the clock tree of
`doc/notes/flow-clock-root-fanout.md`, gives 0.074 ns. The RTL was not changed.

With fb2 at 640 MHz and clk_half at 100 MHz, the rounded rates of the plan, the same flow missed
setup at the slow corner by 0.048 ns (violations 0, hold +0.088 ns). The flow is timed at 625 MHz,
the fastest that the free-running prescaler gives fb2, and clk_half at the 199 MHz reference halved.
