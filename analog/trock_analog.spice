* Trock analog top: every block wired as in the block diagram
.subckt trock_analog ref_in vco_en div_en pump_en guard force
+ band3 band2 band1 band0 ibias4 ibias3 ibias2 ibias1 ibias0
+ sel_pll sel_ref ref_loss
+ out_p out_n pll_on ref_on fb fb2 clk_half hi lo vdd vss

* bias and reference
* The bias runs in every mode, since the prescaler and the watchdog do
Xbias vdd ib_cp ib_ota ib_dac ib_c2c vdd vss bias
Xrefdiv2 ref_in ref_buf clk_half vdd vss refdiv2

* detector, pump and filter
Xpfd ref_buf fb pump_en guard up upb dn dnb vdd vss pfd
Xcp up upb dn dnb force ib_cp vctrl vdd vss cp
Xlpf vctrl force vdd vss lpf
Xvwin vctrl vco_en hi lo vdd vss vwin

* oscillator and coil
Xvco tank_p tank_n vctrl band3 band2 band1 band0 vco_en vdd vss vco
Xcoil tank_p tank_n vss coil

* prescaler
Xdiv4_ctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 div_en ib_dac ib_ota vbiasp vdd vss div4_ctrl
Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd vss div4
Xc2c q_p q_n ib_c2c clk4 vdd vss c2c
Xdiv8 clk4 div_en fb fb2 vdd vss div8

* output
Xoutgate clk4 ref_buf sel_pll sel_ref ref_loss out_p out_n pll_on ref_on vdd vss outgate

* wire loads between blocks
Cw_vctrl vctrl vss 10f
Cw_tank_p tank_p vss 8f
Cw_tank_n tank_n vss 8f
Cw_fb fb vss 6f
Cw_ref_buf ref_buf vss 8f
Cw_clk4 clk4 vss 8f
.ends trock_analog
