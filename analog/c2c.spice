* c2c: AC-coupled CML-to-CMOS converter with duty-cycle loop
.subckt c2c in_p in_n ib clk4 vdd vss

* input coupling
XCp in_p gp cap_cmim w=5.2u l=5.2u $ 40 fF, 0.65 of the swing reaches the gate
XCn in_n gn cap_cmim w=5.2u l=5.2u
XRp gp vbias vss rppd w=0.5u l=77u b=0 $ 40k, high-pass corner near 60 MHz
XRn gn vbias vss rppd w=0.5u l=77u b=0

* trip replica
XMtn vbias vbias vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 to 12 mV below the first-stage trip, 9 uA
XMtp vbias vbias vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XCt vbias vss cap_cmim w=8u l=8u

* signal path
XM1n s1 gp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ passes 2.5 GHz at ss with 0.13 V at the gate
XM1p s1 gp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2n s2 s1 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM2p s2 s1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM2an s2 s1 trimn vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ trim legs move the trip by about 50 mV
XM2bn trimn vb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2ap s2 s1 trimp vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM2bp trimp vb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM3n s3 s2 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM3p s3 s2 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4n clk4 s3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ div8, outgate and wire, about 40 fF
XM4p clk4 s3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* balance load on in_n
XM5n d1 gn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM5p d1 gn vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM6n d2 d1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6p d2 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* duty sense
* The sense input is AC-coupled and parked 5 to 11 mV below the sense trip. With no input the loop
* then rests with vb low and clk4 at a rail, since a mid-rail clk4 stalls the operating point of TSPC loads.
XCs clk4 sx cap_cmim w=7.3u l=7.3u $ 80 fF, near full swing at sx
XRs tap sx vss rppd w=0.5u l=192u b=0 $ 100k
XMsn sy sx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp sy sx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsn2 sz sy vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsp2 sz sy vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMqn tap tap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 to 11 mV below the sense trip
XMqp tap tap vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRf sz avg vss rppd w=0.5u l=96u b=0 $ 50k
XCf avg vss cap_cmim w=10u l=10u $ 7.5 ns with 50k
XRr1 vdd half vss rppd w=0.5u l=192u b=0 $ vdd/2 reference, 6 uA
XRr2 half vss vss rppd w=0.5u l=192u b=0
XCr half vss cap_cmim w=7u l=7u

* bias
XMb1 ib ib vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ ib diode, 50 uA
XMb2 nbias ib vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
XMb3 nbias nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* error integrator
XMa5 tail nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail 10 uA
XMa1 da avg tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2 vb half tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa3 da da vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa4 vb da vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCi vb vss cap_cmim w=18u l=18u $ 0.5 pF, loop crossover near 5 MHz

* wire loads
Cwin_p in_p vss 3f
Cwin_n in_n vss 3f
Cwgp gp vss 3f
Cwgn gn vss 3f
Cws1 s1 vss 1f
Cws2 s2 vss 1f
Cws3 s3 vss 2f
Cwd1 d1 vss 1f
Cwd2 d2 vss 3f
Cwclk4 clk4 vss 5f
Cwsx sx vss 1f
Cwsy sy vss 1f
Cwsz sz vss 1f
.ends c2c
