# c2c: edges lost from the free-running divider at ss_hot

The calibration counts the divide-by-4 through c2c and div8 while the ring free-runs with the oscillator off. The first converter was an AC-coupled inverter chain, driven from `in_p` alone and biased by a replica a few millivolts below its trip so that clk4 rests at a rail. Its check deck drove it from a 0.2 V sine source. Driven by the real ring at ss_hot, code 16 (1.98 GHz, 0.12 V a side) gave 33 clk4 edges in 30 ns where 59 were due and no fb edge at all (scratch chain deck of bias, oscillator held off, div4_ctrl, div4, c2c and div8, schematic, 10 mV kick).

The first inverter had enough gain (its output swung 0.32 to 0.95 V for 0.18 V at its gate), but its output was centred 0.1 V above the next trip. The second stage then swung only 0.11 to 0.80 V and clk4 0 to 0.52 V, because the replica's offset and the rectification of each stage add up along the chain. The duty loop would have moved the trip back, but it started from its resting end and had not settled after 40 ns, so the count inside the calibration's 80 ns of settling was wrong.

We tried these front ends before the one that held, each in the same chain deck at ss_hot:

| Front end | Result at ss_hot |
|---|---|
| Both inputs AC-coupled, cross-coupled keepers of 0.2/0.4 um | code 16 counted, but clk4 high phases from 64 to 308 ps while the loop moved |
| The same with the replica at the trip | no clk4 edge at code 16 |
| Inverters self-biased by a 100k feedback resistor | stage gain 1.8, no clk4 edge at code 16 |
| One resistor-loaded pair, then self-biased inverters | code 16 counted, no clk4 edge at code 23 (2.34 GHz) |

The converter now has two DC-coupled differential stages: an NMOS pair with 2k rppd loads, then an NMOS pair with a PMOS mirror load that gives a single-ended signal swinging over most of the supply at 2.7 GHz. Two inverters and the clk4 driver follow. Nothing in the signal path needs to settle after a code change. The mirror output device is slightly smaller than the diode, which parks clk4 at a rail at the operating point for div8's TSPC nodes (`doc/notes/c2c-mirror-level.md` has its sizing). The two tails draw 300 uA each, and c2c takes 1.0 mW at ss_hot in its own deck against 0.47 mW before. Each input now loads the divider with 13 fF at 1.55 GHz (an .ac run at tt, 12.8 fF at ss_hot), where the old converter drew 18 fF.
