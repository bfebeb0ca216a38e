chain measurement on two stand-in codes in turn
* values from the test: first_hz, second_hz (ring and clk4 of each code), run (the second code's run)
.param hz=@first_hz@

Vdd vdd 0 {vdd}
Vvctrl vctrl 0 0.6
Vqp q_p 0 sin(0.9 0.075 {hz} 1n)
Vqn q_n 0 sin(0.9 -0.075 {hz} 1n)
Vclk4 clk4 0 pulse(0 {vdd} 0.3n 20p 20p {0.5/hz - 20p} {1/hz})
Vfb fb 0 pulse(0 {vdd} 0.4n 20p 20p {4/hz - 20p} {8/hz})

.control
.include @measure@/chain_setup.ngspice
let run = 0
let code = 1
tran 10p 16n 0 10p
.include @measure@/chain.ngspice
.include @measure@/chain_tally.ngspice
alterparam hz = @second_hz@
let run = @run@
let code = 2
reset
tran 10p 16n 0 10p
.include @measure@/chain.ngspice
.include @measure@/chain_tally.ngspice
.include @measure@/chain_figures.ngspice
quit
.endc
.end
