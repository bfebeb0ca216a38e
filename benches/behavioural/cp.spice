* Behavioural pump: ideal steered currents and the mid-rail force path
.subckt cp_behav up upb dn dnb en force ib vctrl vdd vss
Bpump vdd vctrl I = v(en) > vdd/2 ? 150u*((v(up) > vdd/2) - (v(dn) > vdd/2)) : 0
Bforce mid vss V = v(vdd)/2
Rforce mid switched 10k
Sforce switched vctrl force vss sforce
.model sforce sw(vt={vdd/2} ron=1k roff=1e12)
Rib ib vdd 20k
.ends cp_behav
