div8 check
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_c vdd_c 0 {vdd}

* held off for 3 ns, then counting
Ven en 0 pwl(0 0 3n 0 3.05n {vdd})

* clk4 at 1.0, 1.55 and 2.5 GHz through 100 ohm, 50 ps edges
Vclk_a src_a 0 pulse(0 {vdd} 0.2n 50p 50p {0.5n-50p} 1n)
Vclk_b src_b 0 pulse(0 {vdd} 0.2n 50p 50p {0.5n/1.55-50p} {1n/1.55})
Vclk_c src_c 0 pulse(0 {vdd} 0.2n 50p 50p {0.2n-50p} 0.4n)
Rclk_a src_a clk_a 100
Rclk_b src_b clk_b 100
Rclk_c src_c clk_c 100

Xa clk_a en fb_a fb2_a vdd_a 0 div8
Xb clk_b en fb_b fb2_b vdd_b 0 div8
Xc clk_c en fb_c fb2_c vdd_c 0 div8

* detector and logic on fb, logic on fb2
Cfb_a fb_a 0 30f
Cfb_b fb_b 0 30f
Cfb_c fb_c 0 30f
Cfb2_a fb2_a 0 20f
Cfb2_b fb2_b 0 20f
Cfb2_c fb2_c 0 20f

.options method=trap
.tran 8p 50n

* outputs held low while en is low
.meas tran idle_fb max v(fb_c) from=0.5n to=3n
.meas tran idle_fb2 max v(fb2_c) from=0.5n to=3n
.meas tran idle_mv param='max(idle_fb,idle_fb2)*1000'

* input periods over 24 cycles
.meas tran period_clk_a trig v(clk_a) val={vdd/2} rise=10 targ v(clk_a) val={vdd/2} rise=34
.meas tran period_clk_b trig v(clk_b) val={vdd/2} rise=10 targ v(clk_b) val={vdd/2} rise=34
.meas tran period_clk_c trig v(clk_c) val={vdd/2} rise=10 targ v(clk_c) val={vdd/2} rise=34

* three fb periods and six fb2 periods, each 24 input cycles
.meas tran period_fb_a trig v(fb_a) val={vdd/2} rise=2 targ v(fb_a) val={vdd/2} rise=5
.meas tran period_fb_b trig v(fb_b) val={vdd/2} rise=2 targ v(fb_b) val={vdd/2} rise=5
.meas tran period_fb_c trig v(fb_c) val={vdd/2} rise=2 targ v(fb_c) val={vdd/2} rise=5
.meas tran period_fb2_a trig v(fb2_a) val={vdd/2} rise=3 targ v(fb2_a) val={vdd/2} rise=9
.meas tran period_fb2_b trig v(fb2_b) val={vdd/2} rise=3 targ v(fb2_b) val={vdd/2} rise=9
.meas tran period_fb2_c trig v(fb2_c) val={vdd/2} rise=3 targ v(fb2_c) val={vdd/2} rise=9

.meas tran ratio_a param='period_fb_a/period_clk_a*8'
.meas tran ratio_b param='period_fb_b/period_clk_b*8'
.meas tran ratio_c param='period_fb_c/period_clk_c*8'
.meas tran ratio2_a param='period_fb2_a/period_clk_a*4'
.meas tran ratio2_b param='period_fb2_b/period_clk_b*4'
.meas tran ratio2_c param='period_fb2_c/period_clk_c*4'
.meas tran fb_ratio_min param='min(min(ratio_a,ratio_b),ratio_c)'
.meas tran fb_ratio_max param='max(max(ratio_a,ratio_b),ratio_c)'
.meas tran fb2_ratio_min param='min(min(ratio2_a,ratio2_b),ratio2_c)'
.meas tran fb2_ratio_max param='max(max(ratio2_a,ratio2_b),ratio2_c)'

* power at 1.55 GHz
.meas tran supply_b avg i(Vdd_b) from=10n to={10n+32n/1.55}
.meas tran power_uw param='-supply_b*vdd*1e6'
.end
