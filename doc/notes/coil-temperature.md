# Coil: loss without a temperature coefficient

The coil model in `analog/coil.spice` is two 0.5 nH halves around a 3.92 ohm resistor, which gives a Q
of 10 at 6.24 GHz. The resistor had no temperature coefficient, so the tank kept a Q of 10 from -40 to
125 °C and the hot corner showed neither the smaller swing nor the lower frequency of a lossier tank.

We take the whole loss as metal loss in the top metal. The SG13G2 Process Specification (Rev. 1.2,
section 2.13, "Resistances, Line Width Deltas, Temperature Coefficients") gives the TopMetal2 sheet
resistance a first-order coefficient TC1RSTM2 of 3800 ppm/K, measured from -40 to 125 °C around
300 K (its appendix A.af), and no second-order term. The resistor now carries `tc1=3.8e-3` against
ngspice's default tnom of 27 °C, which is close enough to 300 K.

| Temperature | Series resistance | Q at 6.24 GHz |
|---|---|---|
| -40 °C | 2.92 ohm | 13.4 |
| 27 °C | 3.92 ohm | 10.0 |
| 125 °C | 5.38 ohm | 7.3 |

Substrate and eddy-current losses of a real coil change less with temperature than the metal does,
so this model overstates the change if they make up a large part of the loss. The effect on the
oscillator at each corner is in `doc/notes/vco-steady-state.md`.
