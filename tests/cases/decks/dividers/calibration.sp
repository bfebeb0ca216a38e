div4 calibration on a stand-in ring whose clk4 runs at first + step*code, fb at an eighth of it

* codes from dead on do not run
.param first = 1.15g
.param step = 25meg
.param dead = 32
.param b4 = 0
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0
.param code = {16*b4 + 8*b3 + 4*b2 + 2*b1 + b0}
.param hz = {first + step*code}
.param alive = {code < dead ? 1 : 0}

Vdd vdd 0 1.2
Vvctrl vctrl 0 0.6

* ring from 1 ns, clk4 rising at 0.3 ns and fb changing at 0.4 ns
Vqp q_p 0 sin(0.9 {0.15*alive} {hz} 1n)
Vqn q_n 0 sin(0.9 {-0.15*alive} {hz} 1n)
Vclk4 clk4 0 pulse(0 {1.2*alive} 0.3n 20p 20p {0.5/hz - 20p} {1/hz})
Vfb fb 0 pulse(0 {1.2*alive} 0.4n 20p 20p {4/hz - 20p} {8/hz})

.control
set num_threads=1
set numdgt=10
.include benches/measure/div4_cal_setup.ngspice
let heat = 27
.include benches/measure/div4_calibrate.ngspice
echo "best = $&best"
echo "calibrated = $&calibrated"
echo "count_best = $&count_best"
.endc
.end
