div8 measurements on stand-in clocks and divided outputs
* parameters from the test: divide_a, divide_b, divide_c (fb), halve_a, halve_b, halve_c (fb2),
* rest_fb, rest_fb2 (levels before 3.5 ns), fb_high_a, fb_high_b (fb amplitudes)

* 130 uA inside the supply window, 1 mA outside it
Vdd_b vdd_b 0 {vdd}
Iload_b vdd_b 0 pwl(0 1m 9.9n 1m 9.91n 130u 30.7n 130u 30.71n 1m)

.param ta={1/0.75g} tb={1/1.55g} tc={1/2.7g}
Vclk_a clk_a 0 pulse(0 {vdd} 0.5n 20p 20p {ta/2-20p} {ta})
Vclk_b clk_b 0 pulse(0 {vdd} 0.5n 20p 20p {tb/2-20p} {tb})
Vclk_c clk_c 0 pulse(0 {vdd} 0.5n 20p 20p {tc/2-20p} {tc})

* outputs start at 3.5 ns
Vfb_a fb_a 0 pulse(0 {fb_high_a} 3.5n 20p 20p {divide_a*ta/2-20p} {divide_a*ta})
Vfb_b fb_b 0 pulse(0 {fb_high_b} 3.5n 20p 20p {divide_b*tb/2-20p} {divide_b*tb})
Vfb_c fb_c 0 pulse({rest_fb} {vdd} 3.5n 20p 20p {divide_c*tc/2-20p} {divide_c*tc})
Vfb2_a fb2_a 0 pulse(0 {vdd} 3.5n 20p 20p {halve_a*ta/2-20p} {halve_a*ta})
Vfb2_b fb2_b 0 pulse(0 {vdd} 3.5n 20p 20p {halve_b*tb/2-20p} {halve_b*tb})
Vfb2_c fb2_c 0 pulse({rest_fb2} {vdd} 3.5n 20p 20p {halve_c*tc/2-20p} {halve_c*tc})

.tran 5p 60n
.include @measure@/div8.ngspice
.end
