chain measurement on a stand-in ring, clk4 and fb
* values from the test: ring_hz, ring_mv (peak to peak across q_p and q_n), offset_mv (differential),
* ring_delay, kick_mv, clk4_hz, fb_divide, fb_from and fb_to (fb's first and second level), run, code, stop
.param ring_hz=@ring_hz@ amp={@ring_mv@/1000} offset={@offset_mv@/1000} clk4_hz=@clk4_hz@ fb_divide=@fb_divide@

Vdd vdd 0 {vdd}
Vvctrl vctrl 0 0.6

* the ring from ring_delay, with a 50 ps kick on q_p at 0.22 ns
Vqp q_p kick sin({0.9 + offset/2} {amp/4} {ring_hz} @ring_delay@)
Vkick kick 0 pulse(0 {@kick_mv@/1000} 0.22n 10p 10p 50p)
Vqn q_n 0 sin({0.9 - offset/2} {-amp/4} {ring_hz} @ring_delay@)

* clk4 rising at 0.3 ns, fb changing 0.1 ns after every fb_divide clk4 rising edges
Vclk4 clk4 0 pulse(0 {vdd} 0.3n 20p 20p {0.5/clk4_hz - 20p} {1/clk4_hz})
Vfb fb 0 pulse(@fb_from@ @fb_to@ 0.4n 20p 20p {fb_divide*0.5/clk4_hz - 20p} {fb_divide/clk4_hz})

.control
.include @measure@/chain_setup.ngspice
let run = @run@
let code = @code@
tran 10p @stop@ 0 10p
.include @measure@/chain.ngspice
.include @measure@/chain_tally.ngspice
.include @measure@/chain_figures.ngspice
quit
.endc
.end
