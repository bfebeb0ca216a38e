chain measurement on a stand-in ring whose first fb period holds one clk4 edge too few
* values from the test: ring_hz, ring_mv, offset_mv, ring_delay, kick_mv, clk4_hz, run, code, stop;
* fb is written for clk4 at 1.5 GHz: its first phase is three clk4 periods long, every later one four
.param ring_hz=@ring_hz@ amp={@ring_mv@/1000} offset={@offset_mv@/1000} clk4_hz=@clk4_hz@

Vdd vdd 0 {vdd}
Vvctrl vctrl 0 0.6

* the ring from ring_delay, with a 50 ps kick on q_p at 0.22 ns
Vqp q_p kick sin({0.9 + offset/2} {amp/4} {ring_hz} @ring_delay@)
Vkick kick 0 pulse(0 {@kick_mv@/1000} 0.22n 10p 10p 50p)
Vqn q_n 0 sin({0.9 - offset/2} {-amp/4} {ring_hz} @ring_delay@)

* clk4 rising at 0.3 ns, fb changing 0.1 ns after clk4 rising edges 2, 5, 9, 13 and every fourth on
Vclk4 clk4 0 pulse(0 {vdd} 0.3n 20p 20p {0.5/clk4_hz - 20p} {1/clk4_hz})
Vfb fb 0 pwl(0 0 1.7333n 0 1.7533n 1.2 3.7333n 1.2 3.7533n 0 6.4000n 0 6.4200n 1.2 9.0667n 1.2 9.0867n 0 11.7333n 0 11.7533n 1.2 14.4000n 1.2 14.4200n 0 17.0667n 0 17.0867n 1.2)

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
