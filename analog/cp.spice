* cp: current-steering charge pump, 4 x ib, dummy branch held at vctrl
* The pump has no enable of its own. The detector's enable holds up and dn low, which steers
* both currents into the dummy and leaves vctrl at high impedance, while the currents, the
* cascode gates and the dummy follower stay at their operating point, so the first edge after
* an enable meets a settled pump.
.subckt cp up upb dn dnb force ib vctrl vdd vss

XMfo1 forceb force vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens the 24 um header 60 ps after force falls
XMfo2 forceb force vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reference diode, cascoded
* No finger is wider than 8 um. A single finger much wider than 10 um is clamped by the
* model and carries far less than its width suggests.
XMref refc ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u $ 25 uA in moderate inversion
XMrefc ib pcas refc vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u

* pmos cascode gate
XMpcb pcas pcas vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u $ leaves 0.17 V across the pmos mirror
XMpcn pcas nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u
XMpcstart pcas vdd vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ start-up leak, about 1 uA

* nmos reference, cascoded
XMcopy copyc ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u
XMcopyc nbias pcas copyc vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u
XMndc nbias ncas nref vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u
XMndio nref nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u

* nmos cascode gate
XMncp ncasc ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u
XMncpc ncas pcas ncasc vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u
XMncb ncas ncas vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ leaves 0.17 V across the nmos mirror

* source and sink, 100 uA
XMsrc srcc ib vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=12.24p ad=10.88p ps=22.12u pd=5.44u $ 4 x reference sets the 4 MHz crossover at the measured gain
XMsrcc src pcas srcc vdd sg13_lv_pmos w=64u l=0.3u ng=16 as=12.24p ad=10.88p ps=22.12u pd=5.44u $ 0.3 V total headroom at vctrl = 0.9 V
XMsnk snkc nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.4p ad=2.72p ps=11.4u pd=2.72u $ 4 x reference
XMsnkc snk ncas snkc vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.4p ad=2.72p ps=11.4u pd=2.72u $ cascode against the nmos output slope

* steering
XMup vctrl upb src vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=0.68u $ 40 mV drop at vctrl = 0.9 V
XMupd dummy up src vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=0.68u
XMdn vctrl dn snk vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=0.68u $ 30 mV drop at vctrl = 0.3 V
XMdnd dummy dnb snk vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=0.68u

* dummy follower
* A folded cascode with both input pairs keeps dummy within 5 mV of vctrl across the lock
* window at the three corners. Each millivolt between them moves about 0.05 fC a cycle into
* vctrl through the source and sink nodes' capacitance as the steering pairs change over.
XMtn tailn nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.36p ps=10.7u pd=2.72u $ 50 uA, upper half of the range
XMin1 foldp1 vctrl tailn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u
XMin2 foldp2 dummy tailn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u
XMtp tailp ib vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.8p ad=5.44p ps=41.7u pd=10.88u $ 50 uA, lower half
XMip1 foldn1 vctrl tailp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u
XMip2 foldn2 dummy tailp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=18.04u pd=1.36u
XMfs1 foldp1 ib vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=9.52p ad=8.16p ps=20.76u pd=4.08u $ 75 uA, above the nmos pair's whole tail
XMfs2 foldp2 ib vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=9.52p ad=8.16p ps=20.76u pd=4.08u
XMfc1 fold pcas foldp1 vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=9.52p ad=8.16p ps=20.76u pd=4.08u
XMfc2 dummy pcas foldp2 vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=9.52p ad=8.16p ps=20.76u pd=4.08u
XMfn1 fold ncas foldn1 vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=10.72u pd=2.04u
XMfn2 dummy ncas foldn2 vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=10.72u pd=2.04u
XMfm1 foldn1 fold vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=10.72u pd=2.04u $ mirror, same density as the sink
XMfm2 foldn2 fold vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=10.72u pd=2.04u
XCdum dummy vss cap_cmim w=18u l=18u $ 0.5 pF takes the charge of short one-sided pulses

* mid-rail force
* Both halves switch at the rails. The header is 3 x the footer so their resistances match
* and the midpoint stays within 2 mV of vdd/2. With the filter's own leg on C1, vctrl is within
* 1.6 mV of the held level 20 ns after a 205 ns force from 3/8 vdd at tt, ss_hot and ff_cold.
XMfh fhi forceb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.44p ad=4.08p ps=18.72u pd=2.04u
XRfh fhi vctrl vss rppd w=2u l=12u b=0 $ 1.6 kohm halves, 835 ohm as a leg with the switches at tt
XRfl vctrl flo vss rppd w=2u l=12u b=0
XMfl flo forced vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=0.68u

* footer drive
* The footer takes force through a second inverter, so that it opens with the header. Driven from
* force itself, it opened 130 ps before the header, and the header's pull in that time left 15 to
* 22 mV on vctrl 20 ns after the release.
XMfd1 forced forceb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as the first stage, so the footer opens 20 ps after the header
XMfd2 forced forceb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

Cwsrc src vss 3f
Cwsnk snk vss 3f
Cwdum dummy vss 5f
Cwib ib vss 5f
Cwnb nbias vss 5f
Cwctl vctrl vss 5f
.ends cp
