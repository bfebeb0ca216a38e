refdiv2 check
Vdd vdd 0 {vdd}

* reference at 195 MHz through 100 ohm, 100 ps edges
Vref refsrc 0 pulse(0 {vdd} 1n 100p 100p {0.5n/0.195-100p} {1n/0.195})
Rref refsrc ref_in 100

Xdut ref_in ref_buf clk_half vdd 0 refdiv2

* detector and output gate inputs, logic clock tree
Cbuf ref_buf 0 20f
Chalf clk_half 0 20f

.options method=trap
.tran 20p 60n

.meas tran delay_rise trig v(ref_in) val={vdd/2} rise=4 targ v(ref_buf) val={vdd/2} rise=4
.meas tran ref_delay_ps param='delay_rise*1e12'
.meas tran ref_period trig v(ref_buf) val={vdd/2} rise=3 targ v(ref_buf) val={vdd/2} rise=9
.meas tran half_period trig v(clk_half) val={vdd/2} rise=2 targ v(clk_half) val={vdd/2} rise=5
.meas tran half_ratio param='half_period/ref_period*2'
.meas tran supply avg i(Vdd) from={1n+2n/0.195} to={1n+10n/0.195}
.meas tran power_uw param='-supply*vdd*1e6'
.end
