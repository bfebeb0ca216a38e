outgate check
.param tc={1/1.59e9} tr={1/195e6}
Vdd vdd 0 {vdd}

* clk4 at 1.59 GHz through 100 ohm, rising edges at 0.2n + k*tc
Vclk clksrc 0 pulse(0 {vdd} 0.2n 50p 50p {tc/2-50p} {tc})
Rclk clksrc clk4 100

* reference at 195 MHz through 100 ohm, rising edges at 0.5n + m*tr
* held high from edge 14 to edge 19, and held low from edge 25 until it restarts at edge 29
Vraw raw 0 pulse(0 {vdd} 0.5n 100p 100p {tr/2-100p} {tr})
Bref refsrc 0 V = (time > 0.5n+14*tr+1n && time < 0.5n+19*tr+1n) ? {vdd} : ((time > 0.5n+25*tr-1n && time < 0.5n+29*tr-1n) ? 0 : v(raw))
Rref refsrc ref 100

* mode changes, each 100 ps into a high phase of the clock that stops, in this order:
* off to pll, pll to off, off to ref, ref to pll, pll to ref, and ref to off at the end
Vsel_pll sel_pll 0 pwl(0 0
+ {0.2n+16*tc+125p} 0 {0.2n+16*tc+175p} {vdd}
+ {0.2n+32*tc+125p} {vdd} {0.2n+32*tc+175p} 0
+ {0.5n+9*tr+150p} 0 {0.5n+9*tr+200p} {vdd}
+ {0.2n+83*tc+125p} {vdd} {0.2n+83*tc+175p} 0)
Vsel_ref sel_ref 0 pwl(0 0
+ {0.5n+6*tr+150p} 0 {0.5n+6*tr+200p} {vdd}
+ {0.5n+9*tr+150p} {vdd} {0.5n+9*tr+200p} 0
+ {0.2n+83*tc+125p} 0 {0.2n+83*tc+175p} {vdd}
+ {0.5n+34*tr+150p} {vdd} {0.5n+34*tr+200p} 0)

* reference loss in bypass, once with the reference held high
* and once 0.1 ns after the restart edge crosses vdd/2
Vloss ref_loss 0 pwl(0 0
+ {0.5n+18*tr+1n} 0 {0.5n+18*tr+1.05n} {vdd}
+ {0.5n+22*tr+2n} {vdd} {0.5n+22*tr+2.05n} 0
+ {0.5n+29*tr+150p} 0 {0.5n+29*tr+200p} {vdd}
+ {0.5n+32*tr+2n} {vdd} {0.5n+32*tr+2.05n} 0)

Xdut clk4 ref sel_pll sel_ref ref_loss out_p out_n pll_on ref_on vdd 0 outgate

* output pads and logic inputs
Cout_p out_p 0 50f
Cout_n out_n 0 50f
Cpll_on pll_on 0 10f
Cref_on ref_on 0 10f

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes.
.options method=trap rshunt=1e10

.include measure/outgate.ngspice

* transient, then the shortest high or low time of out_p over the whole run
.control
tran 12p 185n
.include measure/outgate_pulse.ngspice
quit
.endc
.end
