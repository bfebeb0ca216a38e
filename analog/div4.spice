* Trock divide-by-4, dynamic latches with load modulation
.subckt div4 clk_p clk_n vbiasp i_p i_n q_p q_n vdd vss

* load bias
* diode: twice a load at low overdrive, so the coupled clock swings the loads from triode to cutoff
XMD vbiasp vbiasp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
* decoupling: 0.6 pF keeps the clock that leaks through the coupling resistors off vbiasp
XCD vbiasp vdd cap_cmim w=20u l=20u

* tail sources, one a clock phase
* The clocked tails sit on sources that follow Idc, where the latches of "An Ultra-Wideband Self-Calibrating
* Frequency Divider for Multi-GHz PLL Applications" (Section II) ground them. With grounded tails the free-running
* current is set by the clock's common mode and the NMOS threshold, and the ring latched up at ff.
* Latches 1 and 3 (clk_n) and latches 2 and 4 (clk_p) get a source each. On one shared source the ring has a
* second stable state, latches 1 and 3 taking the whole current with both outputs low, which it can reach
* from power-up at ff_cold. Split by phase, those two latches only ever get their own source's current.
* replica: Idc/4
XMPR nbias vbiasp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* one 8 um finger, the finger of the sources, so that the mirror ratios are finger counts
XMNR nbias nbias vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 16 times the replica, 4 Idc to the latches whose clock is high; 8 um fingers, below the width where
* a single finger stops scaling (doc/notes/cp-wide-finger-clamp.md), and few of them, since the
* extraction gives every finger a transistor of its own (doc/notes/ci-time.md)
XMTSN tsn nbias vss vss sg13_lv_nmos w=128u l=0.13u ng=16 as=24.48p ad=21.76p ps=150.12u pd=133.44u
XMTSP tsp nbias vss vss sg13_lv_nmos w=128u l=0.13u ng=16 as=24.48p ad=21.76p ps=150.12u pd=133.44u

* tail gate bias
* The tail gates are AC coupled and biased from a replica of the tail stack, so that with the clock at rest
* the four tails carry 2.5 Idc at every corner. On the clock's own level the free-running tail current followed
* the oscillator's hold level less the NMOS threshold, and the ring stopped at ss and -40 C. With 2 Idc the
* ring has too little gain at ss_hot, with 4 Idc it latches, and 3 Idc puts the drawn ring's target at code 31.
* 5/32 Idc
XMPH hold vbiasp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=5 as=0.85p ad=0.85p ps=7u pd=7u
* one 8 um tail finger on 1/8 of a source: 1/8 of a phase's two tails
XMHT hold hold hts vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMHS hts nbias vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
* 0.94 pF, several times the two tail gates it drives, and 20 kohm put the corner near 7 MHz
XCTN clk_n gtn cap_cmim w=25u l=25u
XRTN gtn hold vss rppd w=0.5u l=38u b=0
XCTP clk_p gtp cap_cmim w=25u l=25u
XRTP gtp hold vss rppd w=0.5u l=38u b=0

* clock onto the load gates, one branch per phase for all four latches
XCA clk_p ga cap_cmim w=14u l=14u
XRA ga vbiasp vss rppd w=0.5u l=38u b=0
XCB clk_n gb cap_cmim w=14u l=14u
XRB gb vbiasp vss rppd w=0.5u l=38u b=0
* 290 fF against about 60 fF of load gates passes 85 % of the clock, and 20 kohm puts the corner near 25 MHz

* latch 1, inverted feedback from q
* pair: enough gain to keep the free-running ring going up to code 31 at ss
XM1A l1_n q_n t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM1B l1_p q_p t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
* clocked tail: wide fingers for a low threshold
XM1T t1 gtn tsn vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
* load: half the diode
XM1P l1_p ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM1N l1_n ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* latch 2
XM2A i_n l1_p t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM2B i_p l1_n t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM2T t2 gtp tsp vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM2P i_p gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM2N i_n gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* latch 3
XM3A l3_n i_p t3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM3B l3_p i_n t3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM3T t3 gtn tsn vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM3P l3_p ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM3N l3_n ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* latch 4
XM4A q_n l3_p t4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM4B q_p l3_n t4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM4T t4 gtp tsp vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM4P q_p gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM4N q_n gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* dummy for the converter input on i
XCIP i_p vss cap_cmim w=3.2u l=3.2u
XCIN i_n vss cap_cmim w=3.2u l=3.2u

.ends div4
