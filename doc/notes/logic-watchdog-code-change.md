# logic: false ref_loss after a code change

The watchdog's limit follows the fb2 rate that it measured on the code in use. In the first version a
change of code simply reached the pins, and a toggle told the watchdog to measure again. In the
stand-in case `loss_code31` of the logic bench, the IBIAS override moved the divider from code 16
(412 MHz at fb2) to code 31 (625 MHz), and the sequencer entered REF_WAIT within 100 ns with the
reference running. The limit trained at 412 MHz was smaller than the gaps of the faster fb2 during the
cycles that the toggle took to cross into fb2. A second version re-measured at once, but the
synchroniser still held samples taken at the old rate and returned them at the new one. In
`code_jumps_191` (override jumps between codes 0 and 31 at 191 MHz) it read a mean gap of one cycle
and flagged again.

Now a code, band or vco_on change raises `rate_hold` on clk_half before the code reaches the pins (two
cycles later) and keeps it up two cycles beyond that. While the watchdog sees it, the limit sits at its
widest (7 cycles), and the new measurement starts on the second edge after it falls. The band and Ibias
settling counts were raised by three cycles to keep 8 and 16 cycles at the pins.

The same work showed a second trap in `no_code_fits_fast`, where fb2 runs near 1 GHz. The first edge
after reset is often a stale sample, so the quick measurement read a limit of 4 cycles against normal
gaps of 5, and every gap then looked like a loss. Because each false loss restarted the measurement,
the flag never cleared. The measurement now skips the first edge and keeps running through a flagged
gap, which only saturates its span, so a wrong limit is corrected within eight periods.
