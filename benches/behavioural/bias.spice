* Behavioural bias: ideal current sinks
.subckt bias_behav en ib_cp ib_ota ib_dac ib_c2c vdd vss
Bcp ib_cp vss I = v(en) > vdd/2 ? 25u*v(vdd)/1.2 : 0
Bota ib_ota vss I = v(en) > vdd/2 ? 20u : 0
Bdac ib_dac vss I = v(en) > vdd/2 ? 10u : 0
Bc2c ib_c2c vss I = v(en) > vdd/2 ? 50u : 0
.ends bias_behav
