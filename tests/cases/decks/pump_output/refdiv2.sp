refdiv2 measurements on a stand-in reference, buffer and half-rate clock
* parameters from the test: tref, delay (ref_in rise to ref_buf rise), buffer_high, half_high

* 20 uA inside the supply window, 1 mA outside it
Vdd vdd 0 {vdd}
Iload vdd 0 pwl(0 1m 11.2n 1m 11.21n 20u 52.3n 20u 52.31n 1m)

Vref ref_in 0 pulse(0 {vdd} {1n-50p} 100p 100p {tref/2-100p} {tref})
Vbuf ref_buf 0 pulse(0 {buffer_high} {1n-50p+delay} 100p 100p {tref/2-100p} {tref})
Vhalf clk_half 0 pulse(0 {half_high} {1n+delay+100p} 100p 100p {tref-100p} {2*tref})

.tran 10p 60n
.include @measure@/refdiv2.ngspice
.end
