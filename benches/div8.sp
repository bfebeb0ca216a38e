div8 check, clocked by the converter
.param amp=0.0625 cm=1.0
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_c vdd_c 0 {vdd}
Vdd_conv vdd_conv 0 {vdd}

* held off for 3 ns, then counting
Ven en 0 pwl(0 0 3n 0 3.05n {vdd})

* Divider outputs at 0.75, 1.55 and 2.7 GHz, the ends of the free-running span and the locked
* frequency, through 100 ohm. 0.25 V peak to peak across the pair is the smallest swing of a running ring.
Vp_a srcp_a 0 dc {cm} sin({cm} {amp} 0.75g 0 0 0)
Vn_a srcn_a 0 dc {cm} sin({cm} {amp} 0.75g 0 0 180)
Vp_b srcp_b 0 dc {cm} sin({cm} {amp} 1.55g 0 0 0)
Vn_b srcn_b 0 dc {cm} sin({cm} {amp} 1.55g 0 0 180)
Vp_c srcp_c 0 dc {cm} sin({cm} {amp} 2.7g 0 0 0)
Vn_c srcn_c 0 dc {cm} sin({cm} {amp} 2.7g 0 0 180)
Rp_a srcp_a in_p_a 100
Rn_a srcn_a in_n_a 100
Rp_b srcp_b in_p_b 100
Rn_b srcn_b in_n_b 100
Rp_c srcp_c in_p_c 100
Rn_c srcn_c in_n_c 100

* bias block sinks
Ib_a ib_a 0 50u
Ib_b ib_b 0 50u
Ib_c ib_c 0 50u

Xconv_a in_p_a in_n_a ib_a clk_a vdd_conv 0 c2c
Xconv_b in_p_b in_n_b ib_b clk_b vdd_conv 0 c2c
Xconv_c in_p_c in_n_c ib_c clk_c vdd_conv 0 c2c

Xa clk_a en fb_a fb2_a vdd_a 0 div8
Xb clk_b en fb_b fb2_b vdd_b 0 div8
Xc clk_c en fb_c fb2_c vdd_c 0 div8

* output gate on clk4, detector and logic on fb, logic on fb2
Cgate_a clk_a 0 20f
Cgate_b clk_b 0 20f
Cgate_c clk_c 0 20f
Cfb_a fb_a 0 30f
Cfb_b fb_b 0 30f
Cfb_c fb_c 0 30f
Cfb2_a fb2_a 0 20f
Cfb2_b fb2_b 0 20f
Cfb2_c fb2_c 0 20f

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes.
.options method=trap rshunt=1e10
.tran 7p 60n

.include measure/div8.ngspice

.end
