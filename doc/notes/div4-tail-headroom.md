# div4: dead codes at ss_hot from a starved tail source

With the divider drawn, the chain bench at ss_hot (`signoff sim signoff/trock.toml chain --corner
ss_hot`, extracted divide-by-4, DAC base of 13 units) still found codes 28 to 31 silent. The ring's
swing fell steadily with the code, from 709 mV at code 0 to 253 mV at code 28, and from code 29 up a
10 mV kick died away. The schematic had shown the same at codes 29 to 31.

The cause is the headroom under the clocked tails. In free run the oscillator is off and holds the
tank, and so the divider's clock inputs, near 0.51 vdd (0.58 V at ss_hot). The clocked tails need
0.48 V of gate drive for their current there, which leaves the shared node ts at 0.09 V, while the
tail source XMTS needs about 0.18 V to saturate (operating point of the schematic at code 31). XMTS
sits in triode and the tail current is pinned by the clock's common mode and the NMOS threshold. A
higher code then only turns the loads on harder (vbiasp falls from 0.58 to 0.46 V between codes 0
and 31), so the drop across the loads shrinks (117 to 105 mV) and the gain of each latch falls below
what a four-stage ring needs.

## Attempts

Each attempt ran in a free-running deck of the extracted divider with an ideal reference and 15 fF
on each output, kicked by 100 mV on l1, and read the swing over the last 4 ns (scratch decks, not
committed). The ss_hot column uses a 12.5 uA reference, which is about what the bias block gives
there, where no other figure is named, and the rest 10 uA. The DAC's base was 13 units, except in
the 1.5-times row at ss_hot and in every run at ff and 125 C, which had 18 units, so their code 31
carries 11 % more current.

| Change | ss_hot, code 31 | ff_cold | ff, 1.26 V, 125 C |
|---|---|---|---|
| none | 0.35 V swing, ts 0.087 V | every code runs, 1.33 to 1.53 V | code 0 silent, codes 8 to 31 run |
| XMTS and its replica twice as wide | 0.53 V with 10 uA, ts 0.094 V (none: 0.51 V) | unchanged | not run |
| clock held at 0.6 vdd while free-running | 1.04 V with 10 uA | codes 0 and 16 latch | not run |
| clock held at 0.65 vdd | 1.48 V with 10 uA | every code latches | not run |
| clocked tails 1.5 times as wide | 0.52 V | not run | codes 0 to 24 silent |
| clocked tails twice as wide | 0.82 V, ts 0.127 V | every code runs, 1.62 to 1.65 V | every code silent |

A wider source does nothing, since ts is set from above. A higher hold level helps at ss_hot but
starves the loads against the tail at ff_cold, where the ring then settles with alternate latches
fully on and off. Wider clocked tails do the same at ff and 125 C. The tail current in free run is
set by the clock's common mode less the NMOS threshold, which is lowest at fast and hot, while the
loads follow Idc.

The twice-wide tails went through the whole drawing, the extracted benches and the loop before the
last column was known (`doc/notes/div4-in-loop.md`). With them the chain bench at ss_hot ran all 32
codes and the div4 bench at ss_hot divided up to 7.2 GHz, but the oscillator lost 11 % of its swing
at ss_hot to the heavier clock input, and the loop bench's chain at tt and ff_cold, started from the
balanced operating point, stayed balanced and did not divide even after a kick of 0.5 V across q.
The ring under a strong symmetric clock then has a stable state that does not divide. We went back
to the narrow tails.

## What stands

These attempts kept the clocked tails on the clock's own level. The repair that went in takes the
tails' gate bias from a replica of the tail stack through AC coupling, with one tail source a clock
phase (`doc/notes/div4-cross-temperature.md`). Every code then starts at every corner.

## Latched state at ff_cold

At ff_cold the operating point that ngspice finds for the chain deck is, at one code or another, the
latched state of `doc/notes/chain-ring-start.md`: latches 1 and 3 fully on, 2 and 4 fully off. It is
a second DC solution of a ring with one shared tail. With the twice-wide tails a kick of either sign
that moved latches 1 and 3 by 75 mV against latches 2 and 4 from the balanced point (code 3,
ff_cold), and a start from 0 V, both ended in the normal oscillation.
