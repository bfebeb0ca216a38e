* c2c: CML-to-CMOS converter with duty-cycle loop
.subckt c2c in_p in_n ib clk4 vdd vss

* input pair
* DC-coupled from the divider's outputs, so nothing here needs to settle after a code change
XM1a op in_p tail vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XM1b on in_n tail vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XRla vdd op vss rppd w=1u l=7.7u b=0 $ 2k
XRlb vdd on vss rppd w=1u l=7.7u b=0
XMt tail nbias vss vss sg13_lv_nmos w=30u l=1u ng=10 as=6.12p ad=5.1p ps=40.08u pd=33.4u $ 300 uA

* second pair, mirror load
XM2a x op tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XM2b s2 on tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMma x x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ wide, so x sits near the inverter trip
* 5 % short of the diode: with no input s2 sits low and clk4 at a rail, which the TSPC loads of div8 need at
* the operating point.
XMmb s2 x vdd vdd sg13_lv_pmos w=7.6u l=0.13u ng=4 as=1.938p ad=1.292p ps=13.44u pd=8.96u
XMt2 tail2 nbias vss vss sg13_lv_nmos w=30u l=1u ng=10 as=6.12p ad=5.1p ps=40.08u pd=33.4u $ 300 uA

* inverters and trim legs
XM3n s3 s2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3p s3 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtan s3 s2 trimn vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ trim legs move the trip by about 50 mV
XMtbn trimn vb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMtap s3 s2 trimp vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMtbp trimp vb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM4n s4 s3 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM4p s4 s3 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM5n clk4 s4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ div8, outgate and wire, about 40 fF
XM5p clk4 s4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* duty sense
* The sense input is AC-coupled and parked a few millivolts above the sense trip, so with no input the loop
* rests with vb high. That end shortens the high phase, which leaves div8's clock gate a long enough low
* phase above 2.5 GHz while the loop is still moving.
XCs clk4 sx cap_cmim w=7.3u l=7.3u $ 80 fF, near full swing at sx
XRs tap sx vss rppd w=0.5u l=192u b=0 $ 100k
XMsn sy sx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp sy sx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsn2 sz sy vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsp2 sz sy vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMqn tap tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqp tap tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=2.88u pd=2.88u $ trip a little above the 1:2 sense inverter
XRf sz avg vss rppd w=0.5u l=96u b=0 $ 50k
XCf avg vss cap_cmim w=5u l=5u $ 2 ns with 50k
XRr1 vdd half vss rppd w=0.5u l=192u b=0 $ vdd/2 reference, 6 uA
XRr2 half vss vss rppd w=0.5u l=192u b=0
XCr half vss cap_cmim w=7u l=7u

* bias
XMb1 ib ib vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ ib diode, 50 uA
XMb2 nbias ib vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
XMb3 nbias nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* error integrator
XMa5 atail nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 10 uA
XMa1 da avg atail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2 vb half atail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa3 da da vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa4 vb da vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCi vb vss cap_cmim w=8u l=8u $ 0.1 pF, loop crossover near 25 MHz

* wire loads
Cwin_p in_p vss 3f
Cwin_n in_n vss 3f
Cwop op vss 2f
Cwon on vss 2f
Cwtail tail vss 1f
Cwx x vss 1f
Cws2 s2 vss 1f
Cwtail2 tail2 vss 1f
Cws3 s3 vss 1f
Cws4 s4 vss 2f
Cwclk4 clk4 vss 5f
Cwsx sx vss 1f
Cwsy sy vss 1f
Cwsz sz vss 1f
.ends c2c
