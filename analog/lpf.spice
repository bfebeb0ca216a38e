* lpf: passive second-order loop filter, vdd unused
.subckt lpf vctrl vdd vss

* R, 16 kohm
* Four rppd segments w=1u l=15.3u, the same segment as Rb in the bias block, so Icp*R tracks.
XR1 vctrl zr1 vss rppd w=1u l=15.3u b=0
XR2 zr1 zr2 vss rppd w=1u l=15.3u b=0
XR3 zr2 zr3 vss rppd w=1u l=15.3u b=0
XR4 zr3 n1 vss rppd w=1u l=15.3u b=0

* C1, 9.5 pF
XC1a n1 vss cap_cmim w=39.75u l=39.75u
XC1b n1 vss cap_cmim w=39.75u l=39.75u
XC1c n1 vss cap_cmim w=39.75u l=39.75u
XC1d n1 vss cap_cmim w=39.75u l=39.75u

* C2, 0.38 pF
* Drawn short of C1/14 = 0.68 pF by the 0.3 pF that the varactors, pump, follower,
* divider control and comparators already put on vctrl.
XC2 vctrl vss cap_cmim w=15.9u l=15.9u

Cwn1 n1 vss 10f
Cwctl vctrl vss 5f
.ends lpf
