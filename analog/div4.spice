* Trock divide-by-4, dynamic latches with load modulation
.subckt div4 clk_p clk_n vbiasp i_p i_n q_p q_n vdd vss

* load bias
* diode: twice a load at low overdrive, so the coupled clock swings the loads from triode to cutoff
XMD vbiasp vbiasp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
* decoupling: 0.6 pF keeps the clock that leaks through the coupling resistors off vbiasp
XCD vbiasp vdd cap_cmim w=20u l=20u

* shared tail source
* The clocked tails share one source that follows Idc, where the latches of "An Ultra-Wideband Self-Calibrating
* Frequency Divider for Multi-GHz PLL Applications" (Section II) ground them. With grounded tails the free-running
* current is set by the clock's common mode and the NMOS threshold, and the ring latched up at ff.
* replica: Idc/4
XMPR nbias vbiasp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* same 2 um fingers as MTS
XMNR nbias nbias vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
* 16 times the replica: 4 Idc once the clock lifts ts, 2.5 Idc in free run. A larger tail latches the ring up at ff on low codes, a smaller one leaves too little gain at ss on high codes
XMTS ts nbias vss vss sg13_lv_nmos w=128u l=0.13u ng=64 as=22.44p ad=21.76p ps=154.44u pd=149.76u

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
* clocked tail: wide fingers for a low threshold, holding ts near 0.12 V in free run
XM1T t1 clk_n ts vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
* load: half the diode
XM1P l1_p ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM1N l1_n ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* latch 2
XM2A i_n l1_p t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM2B i_p l1_n t2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM2T t2 clk_p ts vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM2P i_p gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM2N i_n gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* latch 3
XM3A l3_n i_p t3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM3B l3_p i_n t3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM3T t3 clk_n ts vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM3P l3_p ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM3N l3_n ga vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* latch 4
XM4A q_n l3_p t4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM4B q_p l3_n t4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM4T t4 clk_p ts vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM4P q_p gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XM4N q_n gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* dummy for the converter input on i
XCIP i_p vss cap_cmim w=3.2u l=3.2u
XCIN i_n vss cap_cmim w=3.2u l=3.2u

.ends div4
