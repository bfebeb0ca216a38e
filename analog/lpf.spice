* lpf: passive second-order loop filter, vdd unused
.subckt lpf vctrl vdd vss

* R, 16 kohm
* Four rppd segments w=1u l=15.3u, the same segment as Rb in the bias block, so Icp*R tracks.
XR1 vctrl zr1 vss rppd w=1u l=15.3u b=0
XR2 zr1 zr2 vss rppd w=1u l=15.3u b=0
XR3 zr2 zr3 vss rppd w=1u l=15.3u b=0
XR4 zr3 n1 vss rppd w=1u l=15.3u b=0

* C1, 13.6 pF
* Fourteen times vctrl's whole capacitance. The node's own load (varactors, pump, follower,
* divider control and comparators) is about 0.87 pF in the loop bench's .ac run, so with C2
* the total is 0.97 pF.
XC1a n1 vss cap_cmim w=47.6u l=47.6u
XC1b n1 vss cap_cmim w=47.6u l=47.6u
XC1c n1 vss cap_cmim w=47.6u l=47.6u
XC1d n1 vss cap_cmim w=47.6u l=47.6u

* C2, 0.1 pF
* The node's load already exceeds C1/14 of the first cut, so the drawn C2 is only a small
* capacitor at the pump output.
XC2 vctrl vss cap_cmim w=8.2u l=8.2u

Cwn1 n1 vss 10f
Cwctl vctrl vss 5f
.ends lpf
