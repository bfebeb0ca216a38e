# c2c: error amplifier ran out of headroom

The first error amplifier used a PMOS pair with its inputs near vdd/2, which put the tail near 1.1 V and left the tail source about 0.1 V at 1.2 V. The next version used an NMOS pair with a PMOS mirror of 1/2 um, which needs about 1 V of gate drive at 10 uA. With a large error the pair then went into triode, vb stopped at 0.89 V at ss, and the loop could not correct an 81 % duty at 2.5 GHz (scratch deck at ss, schematic).

The amplifier now has an NMOS pair with a 2/1 um PMOS mirror, and vb swings from near ground to within 10 mV of vdd at ss.
