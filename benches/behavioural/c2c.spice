* Behavioural converter: clk4 from the oscillator stand-in's phase, delayed by the divider and the converter
* With c2c_clock = 0 clk4 rests low, for runs in which the divide-by-8 stand-in makes fb from the phase
* and the output gate bears on no figure.
.subckt c2c_behav in_p in_n ib clk4 vdd vss
Bclk drive vss V = c2c_clock*v(vdd)/2*(1 + tanh(8*sin(pi/2*(v(osc_cycles) - (div4_delay_s + c2c_delay_s)*v(osc_hz)))))
Rclk drive clk4 100
Rib ib vdd 10k
.ends c2c_behav
