* lpf: passive second-order loop filter, with a mid-rail force leg on C1
.subckt lpf vctrl force vdd vss

* R, 17 kohm
* Four rppd segments w=1u l=16.2u, the width and sheet of Rb in the bias block, so Icp*R tracks.
* With the pump at 100 uA this puts the crossover at 3.5 to 4.4 MHz over the lock points between
* the trips at tt, ss_hot and ff_cold.
XR1 vctrl zr1 vss rppd w=1u l=16.2u b=0
XR2 zr1 zr2 vss rppd w=1u l=16.2u b=0
XR3 zr2 zr3 vss rppd w=1u l=16.2u b=0
XR4 zr3 n1 vss rppd w=1u l=16.2u b=0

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

* mid-rail force on C1
* A half-scale copy of the pump's force leg and its drive, so both legs hold the same level.
* A switch across R settled C1 as well in simulation, and the leg is kept for that matched level.
XMfo1 forceb force vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the pump's force drive
XMfo2 forceb force vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfd1 forced forceb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the footer opens with the header, as in the pump
XMfd2 forced forceb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfh fhi forceb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=9.36u pd=9.36u
XRfh1 fhi fhm vss rppd w=2u l=12u b=0 $ two of the pump's segments a half, 1.67 kohm as a leg, 21 ns on C1 at tt
XRfh2 fhm n1 vss rppd w=2u l=12u b=0
XRfl1 n1 flm vss rppd w=2u l=12u b=0
XRfl2 flm flo vss rppd w=2u l=12u b=0
XMfl flo forced vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

Cwn1 n1 vss 10f
Cwctl vctrl vss 5f
.ends lpf
