# bias: the amplifier ran out of headroom with a 2/3 vdd reference

The first pump reference forced 2/3 vdd at the bottom of a 16 kohm Rb. In a scratch DC run of the bias schematic at tt the Rb node settled 24 mV below the reference and ib_cp came out 6 % high. The force device needs about 0.46 V on its gate, but with the input pair at 0.8 V the tail node sat at 0.4 V, so the amplifier's output transistor was left with 64 mV and worked in triode.

The reference is now vdd/2 from two equal strings of six filter segments, and Rb is six segments (24 kohm), so the tail node sits near 0.25 V. The amplifier's PMOS loads were narrowed so that their diode voltage lies close to the force gate voltage. The offset is now 2.3 mV at tt (ib_cp = 25.14 uA), +5.8 mV at ss and -7.4 mV at ff.
