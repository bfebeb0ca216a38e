* Behavioural converter: a differential comparator
.subckt c2c_behav in_p in_n ib clk4 vdd vss
Bclk clk4 vss V = v(vdd)/2*(1 + tanh(40*(v(in_p) - v(in_n))))
Rib ib vdd 10k
.ends c2c_behav
