# Loop bench: a frequency error the loop never saw, and an oscillator still settling

The first loop bench copied the reference period from the feedback period of its own open-loop run, so
the loop started at whatever frequency the preset gave. It removed a phase step but never a frequency
error, and it never ran at a specified reference. It also started the oscillator from a kick at
vdd/2, and the AC-coupled varactor gates then took several tens of nanoseconds to settle. In the
open-loop run vctrl floated from its 0.534 V preset to 0.551 V as the gate charge moved, so the loop
met a frequency step of its own making about 20 cycles in. At tt it overshot to -79 ps and was still
falling through 36.7 ps at the end of the run.

## Reference

The reference now runs at exactly 195 MHz in every loop run. The open-loop probe only places its first
edge, half a period after the pump is enabled and the phase step ahead of a feedback edge. The preset's
own frequency error is printed as `frequency_error_ppm`, the settled oscillator's frequency at the
preset vctrl (below) against 32 times 195 MHz.

## Settled start

The kick charges the coupling capacitors of the varactor gates (0.73 pF, 20 kohm to the bias) and of the
divider's load gates to the difference between the kicked tank and the bias. The running tank sits
about 50 mV higher than the operating point puts it, and the kick itself is 100 mV apart, so each gate
starts tens of millivolts off and relaxes with about 15 to 30 ns. The converter's duty loop starts from
its resting end and slews for tens of nanoseconds more, and its integrator moves the clk4 edge.

So the bench first runs the oscillator, the divide-by-4 with its control, the converter and the
divide-by-8 at the preset (`Bench.chain_run`), in two stages of 20 and 12 ns, the second started from
the first one's means. The means over the last 6 ns give the initial conditions of every loop run that
has transistors in it:

| Net | Initial condition |
|---|---|
| tank_p, tank_n | running common mode, plus and minus the 50 mV kick |
| varactor gates, divider load gates (ga, gb) | running mean, with the kick of the tank side that drives them |
| bias_low, vbiasp, converter integrator (vb, avg) | running mean |
| clk4 | 0, where the operating point holds it |
| converter sense input (sx) | running mean less the running mean of clk4 |

The kick then leaves every coupling capacitor with the charge it carries in the running oscillator.
In a check run at ss_hot from these conditions the oscillator moved by less than 50 ppm from 4 to 16 ns,
where at tt the plain kick moved it by 0.2 % over 60 ns.

## The chain must see the loop's tank and vctrl

The first settled chain ran 0.3 % faster than the same oscillator in the loop deck. It lacked the 8 fF
that the analog top puts on each tank node (about 0.6 % of the tank's capacitance), so a transistor run
started at the chain's lock voltage drifted by 20 ps a cycle. The chain now takes the top's wire loads
from `analog/trock_analog.spice`. Its vctrl is set through 1 kohm onto the filter rather than held by a
source, so that the varactors see the node's own capacitance at the second harmonic, while the gates'
charge still cannot walk vctrl away from its setting.

## Preset error

With these, the preset (band search and gain from short runs at mid-rail, as before) is close to
32 times 195 MHz. The settled chain gives -308 ppm at tt, +704 ppm at ss_hot and -22 ppm at ff_cold
(the `loop` bench at each corner, schematic). The whole transistor loop, though, settles 17 mV below the
preset at tt and 20 mV below it at ss_hot (`doc/notes/loop-full.md`), so the chain and the loop deck
still disagree by 0.1 to 0.15 % on the oscillator, and that was not traced.
