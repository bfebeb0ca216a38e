* Behavioural oscillator: phase integrated from six tuning points at the band in use, linear between them
* The phase, in cycles, and the frequency sit on global nodes, so that the divider stand-ins place
* their edges from the phase itself rather than from sampled tank crossings. The tank nodes rest
* at mid-rail, and the band inputs are ignored because the curve belongs to one band.
.global osc_cycles osc_hz
.subckt vco_behav tank_p tank_n vctrl band3 band2 band1 band0 en vdd vss
Bhz osc_hz vss V = v(en) > vdd/2 ? pwl(v(vctrl), vco_v0, vco_f0, vco_v1, vco_f1, vco_v2, vco_f2, vco_v3, vco_f3, vco_v4, vco_f4, vco_v5, vco_f5) : 0
Bcycles vss osc_cycles I = time > 0 ? 1e-9*v(osc_hz) : 0
Ccycles osc_cycles vss 1n
Rcycles osc_cycles vss 1e15
Cvaractor vctrl vss {vco_vctrl_f}
Rp tank_p mid 1k
Rn tank_n mid 1k
Bmid mid vss V = v(vdd)/2
.ends vco_behav
