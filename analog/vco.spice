* Trock LC oscillator: complementary pair, 4-bit MIM bank, MOS varactors
.subckt vco tank_p tank_n vctrl band3 band2 band1 band0 en vdd vss

* cross-coupled pairs
XMN1 tank_p tank_n tail vss sg13_lv_nmos w=72u l=0.3u ng=18 as=13.6p ad=12.24p ps=86.8u pd=78.12u $ l=0.3u: lower Vth than l=0.13u (reverse short-channel effect), which leaves the tail its headroom
XMN2 tank_n tank_p tail vss sg13_lv_nmos w=72u l=0.3u ng=18 as=13.6p ad=12.24p ps=86.8u pd=78.12u
XMP1 tank_p tank_n top vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=17.68p ad=16.32p ps=112.8u pd=104.2u $ sets the tank common mode near 0.57 V at 3.9 mA
XMP2 tank_n tank_p top vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=17.68p ad=16.32p ps=112.8u pd=104.2u
XMH top enb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 as=28.9p ad=27.2p ps=181.6u pd=170.9u $ header: about 50 mV drop at 3.9 mA

* tail and its bias
XMT tail tail_bias vss vss sg13_lv_nmos w=384u l=0.3u ng=96 as=66.64p ad=65.28p ps=425.3u pd=416.6u $ 96 diode fingers in triode at 50 to 60 mV, since the stack leaves no room for a saturated tail at ss_hot
XCT tail vss cap_cmim w=20u l=20u $ 0.6 pF holds the tail node over the cycle
XMR ref_top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ about 50 mV drop at 90 uA
XRB ref_top tail_bias vss rppd w=1u l=21u b=0 $ 5.4 kohm, about 115 uA at tt, which drives the tail's gate high enough to hold the swing at ss_hot
XMD tail_bias tail_bias vss vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one tail finger
XMK tail_bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable
XMEP enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ drives the header gate, about 0.3 pF
XMEN enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold at common mode while disabled
XMHT hold_top en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRH1 hold_top hold vss rppd w=0.5u l=28u b=0 $ holds 0.51 vdd, near the running common mode
XRH2 hold hold_bottom vss rppd w=0.5u l=32u b=0
XMHB hold_bottom enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP tank_p enb hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, since the tank only needs a DC level
XMSN tank_n enb hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* varactor bias
* The varactor groups are AC coupled and biased far apart, the high group at vdd and the low
* group at 25/27 of the diode node one NMOS drop below top. At the small swing of ss_hot each
* group's capacitance step lies mostly outside the trips, and the larger swing of tt and ff_cold
* spreads it into them, so the gain between the trips changes little with the corner. The drop
* grows as the part cools and lowers the low group's bias, which keeps a lock taken on either
* trip inside vdd/4 to 3vdd/4 from one temperature extreme to the other.
XMB top top diode vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ wide and lightly run, so that its drop falls about 0.45 mV/K as it warms
XRB1 diode bias_low vss rppd w=0.5u l=2u b=0 $ tap 2 of 27 um down, low group near 0.72 V at tt
XRB2 bias_low vss vss rppd w=0.5u l=25u b=0 $ about 55 uA through the diode
XCB bias_low vss cap_cmim w=11.5u l=11.5u $ 0.2 pF holds the low gates' common bias
XRB3 vdd bias_high vss rppd w=0.5u l=10u b=0 $ carries no DC current, so the high group sits at vdd, and with XCBH filters the supply above about 150 MHz
XCBH bias_high vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, as XCB for the low group

* varactors, low group, tank_p
XVpL vctrl gate_low_p vctrl vss sg13_lv_nmos w=60u l=0.3u ng=12 as=12.28p ad=12.28p ps=69.53u pd=69.53u rfmode=1 $ 5u x 0.3u fingers have the best Q (10 to 35), and 12 here with 13 in the high group give 460 to 560 MHz/V at the lock points
XCCpL tank_p gate_low_p cap_cmim w=21u l=21u $ 0.66 pF, several times the group, so most of the swing reaches the gates
XRGpL gate_low_p bias_low vss rppd w=0.5u l=38u b=0 $ 20 kohm adds about 1 % to the tank loss

* varactors, high group, tank_p
XVpH vctrl gate_high_p vctrl vss sg13_lv_nmos w=65u l=0.3u ng=13 as=13.3p ad=13.3p ps=75.32u pd=75.32u rfmode=1 $ mostly inverted between the trips, so each finger here costs more fixed capacitance than one of the low group
XCCpH tank_p gate_high_p cap_cmim w=22u l=22u $ 0.73 pF
XRGpH gate_high_p bias_high vss rppd w=0.5u l=38u b=0

* varactors, low group, tank_n
XVnL vctrl gate_low_n vctrl vss sg13_lv_nmos w=60u l=0.3u ng=12 as=12.28p ad=12.28p ps=69.53u pd=69.53u rfmode=1
XCCnL tank_n gate_low_n cap_cmim w=21u l=21u
XRGnL gate_low_n bias_low vss rppd w=0.5u l=38u b=0

* varactors, high group, tank_n
XVnH vctrl gate_high_n vctrl vss sg13_lv_nmos w=65u l=0.3u ng=13 as=13.3p ad=13.3p ps=75.32u pd=75.32u rfmode=1
XCCnH tank_n gate_high_n cap_cmim w=22u l=22u
XRGnH gate_high_n bias_high vss rppd w=0.5u l=38u b=0

* bank bit 3
XB3P band3_b band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB3N band3_b band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3P0 tank_p bank3_p cap_cmim w=4.7u l=4.7u $ 33 fF unit: fifteen steps of 0.9 to 1.3 % at tt cover the locked range at both passive crossings with 1.7 % to spare
XC3N0 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P1 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N1 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P2 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N2 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P3 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N3 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P4 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N4 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P5 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N5 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P6 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N6 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XC3P7 tank_p bank3_p cap_cmim w=4.7u l=4.7u
XC3N7 tank_n bank3_n cap_cmim w=4.7u l=4.7u
XS3 bank3_p band3 bank3_n vss sg13_lv_nmos w=96u l=0.13u ng=32 as=17.34p ad=16.32p ps=113.6u pd=106.9u $ 12u per unit, as for the 46 fF unit before, so the on-state Q is above 20; off-state 7 fF a unit
XR3P bank3_p band3_b vss rppd w=0.5u l=20u b=0 $ off-state bias at vdd keeps the switch junctions reverse biased
XR3N bank3_n band3_b vss rppd w=0.5u l=20u b=0
Cw3P bank3_p vss 2f
Cw3N bank3_n vss 2f

* bank bit 2
XB2P band2_b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2N band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2P0 tank_p bank2_p cap_cmim w=4.7u l=4.7u
XC2N0 tank_n bank2_n cap_cmim w=4.7u l=4.7u
XC2P1 tank_p bank2_p cap_cmim w=4.7u l=4.7u
XC2N1 tank_n bank2_n cap_cmim w=4.7u l=4.7u
XC2P2 tank_p bank2_p cap_cmim w=4.7u l=4.7u
XC2N2 tank_n bank2_n cap_cmim w=4.7u l=4.7u
XC2P3 tank_p bank2_p cap_cmim w=4.7u l=4.7u
XC2N3 tank_n bank2_n cap_cmim w=4.7u l=4.7u
XS2 bank2_p band2 bank2_n vss sg13_lv_nmos w=48u l=0.13u ng=16 as=9.18p ad=8.16p ps=60.12u pd=53.44u
XR2P bank2_p band2_b vss rppd w=0.5u l=20u b=0
XR2N bank2_n band2_b vss rppd w=0.5u l=20u b=0
Cw2P bank2_p vss 1f
Cw2N bank2_n vss 1f

* bank bit 1
XB1P band1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1N band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1P0 tank_p bank1_p cap_cmim w=4.7u l=4.7u
XC1N0 tank_n bank1_n cap_cmim w=4.7u l=4.7u
XC1P1 tank_p bank1_p cap_cmim w=4.7u l=4.7u
XC1N1 tank_n bank1_n cap_cmim w=4.7u l=4.7u
XS1 bank1_p band1 bank1_n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.1p ad=4.08p ps=33.4u pd=26.72u
XR1P bank1_p band1_b vss rppd w=0.5u l=20u b=0
XR1N bank1_n band1_b vss rppd w=0.5u l=20u b=0
Cw1P bank1_p vss 1f
Cw1N bank1_n vss 1f

* bank bit 0
XB0P band0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB0N band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0P0 tank_p bank0_p cap_cmim w=4.7u l=4.7u
XC0N0 tank_n bank0_n cap_cmim w=4.7u l=4.7u
XS0 bank0_p band0 bank0_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
XR0P bank0_p band0_b vss rppd w=0.5u l=20u b=0
XR0N bank0_n band0_b vss rppd w=0.5u l=20u b=0
Cw0P bank0_p vss 1f
Cw0N bank0_n vss 1f

* wire loads
CwP tank_p vss 8f
CwN tank_n vss 8f
CwT tail vss 3f
CwH top vss 3f
CwB tail_bias vss 2f
CwE enb vss 3f
CwD diode vss 1f
CwL bias_low vss 1f
CwBH bias_high vss 1f
CwGLP gate_low_p vss 2f
CwGLN gate_low_n vss 2f
CwGHP gate_high_p vss 2f
CwGHN gate_high_n vss 2f
CwC hold vss 1f
.ends
