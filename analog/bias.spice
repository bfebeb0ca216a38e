* bias: pump reference from vdd/2 across Rb, other currents from a constant-gm cell, the divider DAC's from both
.subckt bias en ib_cp ib_ota ib_dac ib_c2c vdd vss

XMen1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* constant-gm cell
XMb1 vn vn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u $ 10 uA, 0.1 V overdrive
XMb2 vp vn rs vss sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=11.4u pd=2.72u $ K = 4
XRs rs vss vss rppd w=1u l=33u b=0 $ 8.6 kohm sets 10 uA at tt
XMb3 vp vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u
XMb4 vn vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u
XMboff1 vp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMboff2 vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
XMs1 vp kick vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2 kick vn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds kick near 0 once vn is up
XMs3 kick enb vdd vdd sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 uA pull-up
XMs4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascoded unit reference, 10 uA
XMc1 nref vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u
XMc2 nref ncas nrefc vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3 nrefc nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit as every output
XMcoff nref enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gate
XMk1 ncas vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u
XMk2 ncas ncas vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.2 V across the mirror devices
XMkoff ncas enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vdd/2 reference, 6 + 6 segments
XMdh dtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u $ 6 mV drop, matched by the footer
XRd1 dtop d1 vss rppd w=1u l=15.3u b=0
XRd2 d1 d2 vss rppd w=1u l=15.3u b=0
XRd3 d2 d3 vss rppd w=1u l=15.3u b=0
XRd4 d3 d4 vss rppd w=1u l=15.3u b=0
XRd5 d4 d5 vss rppd w=1u l=15.3u b=0
XRd6 d5 vref vss rppd w=1u l=15.3u b=0
XRd7 vref d7 vss rppd w=1u l=15.3u b=0
XRd8 d7 d8 vss rppd w=1u l=15.3u b=0
XRd9 d8 d9 vss rppd w=1u l=15.3u b=0
XRd10 d9 d10 vss rppd w=1u l=15.3u b=0
XRd11 d10 d11 vss rppd w=1u l=15.3u b=0
XRd12 d11 dbot vss rppd w=1u l=15.3u b=0
XMdf dbot en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Rb, 24 kohm
* Segments are w=1u l=15.3u rppd, the same as the four in the loop filter R, so Icp*R tracks.
XRb1 vdd rb1 vss rppd w=1u l=15.3u b=0
XRb2 rb1 rb2 vss rppd w=1u l=15.3u b=0
XRb3 rb2 rb3 vss rppd w=1u l=15.3u b=0
XRb4 rb3 rb4 vss rppd w=1u l=15.3u b=0
XRb5 rb4 rb5 vss rppd w=1u l=15.3u b=0
XRb6 rb5 rbx vss rppd w=1u l=15.3u b=0

* error amplifier, holds rbx at vref
XMa1 amid rbx atail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2 vg vref atail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa3 amid amid vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ amid near vg, small systematic offset
XMa4 vg amid vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa5 atail nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
XMgoff vg enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgcap vss vg vss vss sg13_lv_nmos w=10u l=5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=0.68u $ dominant pole, 65 deg margin

* Rb current and its copy into ib_cp, 25 uA
XMf1 rbx ncas fc vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u
XMf2 fc vg vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u
XMo1 ib_cp ncas oc vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u $ output works down to 0.25 V
XMo2 oc vg vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u

* Divider DAC reference, 48 uA: one constant-gm unit and 1.5 copies of the Rb current. The ring's current
* need at code 16 rises 11 % from -40 to 125 C and 11 % from 1.14 to 1.26 V; the Rb current follows the
* supply but not the temperature, the constant-gm current rises 1.7 times hot, and one part in five of
* constant-gm holds the need over reference to 1.34 across process, supply, temperature and passives
* (doc/notes/div4-reference.md).
XMr1 ib_dac ncas r1c vss sg13_lv_nmos w=6u l=0.5u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMr2 r1c vg vss vss sg13_lv_nmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ 3 fingers of XMf2's 2, 38 uA

* constant-gm outputs
XMt1 ib_ota ncas t1 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u
XMt2 t1 nref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u $ 2 units, 20 uA
XMt3 ib_dac ncas t3 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt4 t3 nref vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit, 10 uA, into the DAC reference
XMt5 ib_c2c ncas t5 vss sg13_lv_nmos w=10u l=0.5u ng=5 as=2.04p ad=2.04p ps=6.04u pd=6.04u
XMt6 t5 nref vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.04p ad=2.04p ps=6.04u pd=6.04u $ 5 units, 50 uA

Cwvg vg vss 5f
Cwvn vn vss 3f
Cwvp vp vss 3f
Cwnref nref vss 5f
Cwncas ncas vss 5f
Cwvref vref vss 3f
Cwrbx rbx vss 3f
Cwcp ib_cp vss 10f
Cwota ib_ota vss 10f
Cwdac ib_dac vss 10f
Cwc2c ib_c2c vss 10f
.ends bias
