# Model bench: loss cases with a silent prescaler

With the planted fault that drops the Ibias DAC's 16-finger leg, the model bench stopped at ff_cold in
the sign-off run of e8b239c. Codes 16 to 31 then repeat codes 0 to 15, and at ff_cold the parameter runs
found the free-running divider silent at the codes that the loss cases force, so fb2 stopped. The
watchdog counts fb2 cycles, so ref_loss never rose within the 20 periods that a loss case watches, and
the bench raised an error for those 38 cases instead of printing a figure. signoff takes a bench that
exits non-zero under a fault as a crash, not as a catch.

A case whose flag never rises now counts as the 20 periods that it watched, a lower bound that fails
the 8-period row, and the bench prints which cases they were. A case that gives no figure at all still
fails the bench. In the unfaulted design every loss case raises the flag (4.5 to 6.3 periods at worst
over the corners in the same run).

Note that the hazard is real in the circuit too: the watchdog can only flag a lost reference while the
prescaler runs. The divider's dead codes at ss_hot and its latched state at ff_cold
(`doc/notes/chain-ring-start.md`) must be repaired with the drawn divider before that holds at every
code.
