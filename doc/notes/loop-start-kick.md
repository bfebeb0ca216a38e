# Loop: operating point of the kicked start at tt

After the oscillator's tail was strengthened (`doc/notes/vco-swing-hot.md`), the loop bench hung at tt
in the first run of its settled start (`settle0` of `benches/pll.py loop`). That run starts the chain
from `.ic` values: the tank kicked 50 mV each way about its common mode, and the AC-coupled varactor
gates and divider load gates carrying the same kick on top of their running means. At tt the high
varactor gate of tank_p then sat at 1.216 V, above the supply. With those values ngspice's operating
point failed dynamic and true gmin stepping and source stepping, and the transient operating point ran
for more than 20 CPU minutes without an answer. ss_hot and ff_cold converged with the same kick.

Scratch copies of that deck showed which constraints clash. The tank's values alone converged, and so
did the gates' values alone, and so did all of them with the kick halved to 25 mV (1.191 V on the high
gate). Flipping the kick's sign did not help. We halved `KICK_V` in `benches/pll.py`. The tank still
starts at a zero crossing with a good share of its running energy, and the settling runs that follow
set the oscillator's amplitude from its own bias, so the settled state does not depend on the kick.
