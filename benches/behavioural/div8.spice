* Behavioural divide-by-8: fb and fb2 from the oscillator stand-in's phase, delayed by the whole prescaler
.subckt div8_behav clk4 en fb fb2 vdd vss
Bfb drive vss V = v(vdd)/2*(1 + tanh(60*sin(pi/16*(v(osc_cycles) - (div4_delay_s + c2c_delay_s + div8_delay_s)*v(osc_hz)))))
Bfb2 drive2 vss V = v(vdd)/2*(1 + tanh(30*sin(pi/8*(v(osc_cycles) - (div4_delay_s + c2c_delay_s + div8_delay_s)*v(osc_hz)))))
Rfb drive fb 100
Rfb2 drive2 fb2 100
.ends div8_behav
