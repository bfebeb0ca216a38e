* Trock divide-by-4 control, Idc = Ibias + Vctrl/R1
.subckt div4_ctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib ib_ota vbiasp vdd vss

* enable
* minimum inverter
XMENP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* With en low every mirror line is parked and vbiasp goes to vdd, which turns off the divider's loads and its tail source.
* parking switches carry no signal, so small
XMOFF1 ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF2 ib_ota en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF3 vcas en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF4 vbiasp en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMOFF5 sum enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTA bias, 20 uA in
* 5 uA a finger
XMBO ib_ota ib_ota vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
* tails: 10 uA each, 1 um long to match the reference
XMTP tailp ib_ota vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMBL nbias ib_ota vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMBN nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMTN tailn nbias vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u

* cascode bias
XMCS vcas nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vcas about 0.6 V below vdd, leaving 0.15 V on MRS and MCP
XMCD vcas vcas vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail-to-rail input, outputs tied
* pairs: 5 uA a side, 0.5 um long against offset
XMNA loadn reg tailn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMNB gate vctrl tailn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* both mirror loads put their diode near the output level, keeping the offset of the tied outputs under 3 mV mid-window
XMLA loadn loadn vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XMLB gate loadn vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XMPA loadp reg tailp vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMPB gate vctrl tailp vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMKA loadp loadp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKB gate loadp vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Vctrl/R1 source
* source: eight 1 um fingers, a low overdrive for the 0.15 V it is left
XMRS rsd gate vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
* cascode: short and wide, so R1 can reach 3/4 vdd at 1.14 V
XMRC reg vcas rsd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XR1 reg vss vss rppd w=0.5u l=125u b=0
* R1 and the DAC base follow equations (2) and (3) of "An Ultra-Wideband Self-Calibrating Frequency Divider for
* Multi-GHz PLL Applications", Section III, over the pump's range vdd/4 to 3vdd/4: 65 kohm moves Idc, and so
* the free-running frequency, by 3.2 % across it at tt (code 15 of the typical parameter set), as the oscillator
* moves within a band.
* Miller compensation: 1 pF and 10 kohm settle a full-window step in about 100 ns without ringing
XCC gate comp cap_cmim w=26u l=26u
XRZ comp reg vss rppd w=0.5u l=19u b=0

* quarter copy
* two of the source's eight fingers, scaled back up by the 1:4 sink
XMCP cpd gate vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMCC sum vcas cpd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ibias DAC, 1.19 uA a finger from the bias block's 48 uA reference, which puts 1.56 GHz at code 15 at tt
* through the real chain and leaves at least 7 codes beyond the targets at each end over the
* specification's ranges (doc/notes/div4-reference.md)
XMIB ib ib vdd vdd sg13_lv_pmos w=40u l=1u ng=40 as=7.14p ad=6.8p ps=56.28u pd=53.6u
* base: 35 fingers, so the calibrated codes of every corner lie well inside the DAC's range on the drawn divider
XMBASE sum ib vdd vdd sg13_lv_pmos w=35u l=1u ng=35 as=6.12p ad=6.12p ps=48.24u pd=48.24u
* binary legs of 1 to 16 fingers, switches with the bits inverted
XMU0 dac0 ib vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSW0 sum ibias0_b dac0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP0 ibias0_b ibias0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN0 ibias0_b ibias0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU1 dac1 ib vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMSW1 sum ibias1_b dac1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP1 ibias1_b ibias1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN1 ibias1_b ibias1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU2 dac2 ib vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
XMSW2 sum ibias2_b dac2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP2 ibias2_b ibias2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN2 ibias2_b ibias2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU3 dac3 ib vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
XMSW3 sum ibias3_b dac3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP3 ibias3_b ibias3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN3 ibias3_b ibias3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU4 dac4 ib vdd vdd sg13_lv_pmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
XMSW4 sum ibias4_b dac4 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMIP4 ibias4_b ibias4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN4 ibias4_b ibias4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink, 1:4
XMNS sum sum vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* four times the summing diode, 5 uA a code step
XMSK vbiasp sum vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u

* wiring
Cwreg reg vss 4f
Cwgate gate vss 3f
Cwsum sum vss 4f
Cwvbiasp vbiasp vss 6f
Cwvctrl vctrl vss 3f
Cwnbias nbias vss 2f
Cwvcas vcas vss 2f
Cwtailn tailn vss 1f
Cwtailp tailp vss 1f
Cwloadn loadn vss 1f
Cwloadp loadp vss 1f
Cwrsd rsd vss 1f
Cwcpd cpd vss 1f
.ends div4_ctrl
