# logic: watchdog paths too long for fb2 at 640 MHz

The flow times fb2 at 640 MHz (1.56 ns) at the slow Liberty corner (1.08 V, 125 C) with a 5 % derate.
A scratch check of the first watchdog, mapped by Yosys and ABC onto the slow Liberty and timed in
OpenSTA with ideal clocks and no placement, missed fb2 by 0.33 ns. The worst path ran from the
synchroniser through the edge compare into the enables of about 13 measurement flops, and the next
ones were the saturating 7-bit span counter and the adder that rounds up the mean gap.

The measurement now runs a cycle behind the detected edge, its restart is decided a cycle ahead in a
flop of its own, the span counter counts in eights with its carry and its stop registered, and the
mean and the limit take three pipeline stages. Only the gap counter and the flag still act on the edge
in the cycle it is seen, so the detection time did not change. The same check then met fb2 with 0.00
ns to spare before placement. What remained was the recovery check of the fb2 reset synchroniser's
unbuffered output (about 70 loads), which is left to the flow's buffering.

The routed flow is timed at 625 MHz, and what it needed is in `doc/notes/flow-watchdog-mapping.md`.
