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

.include measure/refdiv2.ngspice

.end
