* Behavioural window comparators
.subckt vwin_behav vctrl en hi lo vdd vss
Bhi hi vss V = v(en) > vdd/2 ? vdd/2*(1 + tanh(50*(v(vctrl) - 0.625*v(vdd)))) : 0
Blo lo vss V = v(en) > vdd/2 ? vdd/2*(1 - tanh(50*(v(vctrl) - 0.375*v(vdd)))) : 0
.ends vwin_behav
