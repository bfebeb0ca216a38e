* Behavioural filter: ideal R, C1 and C2, and the force leg on C1
.subckt lpf_behav vctrl force vdd vss
R1 vctrl n1 17k
C1 n1 vss 13.6p
C2 vctrl vss 0.1p
Bforce mid vss V = v(vdd)/2
Rforce mid switched 1.6k
Sforce switched n1 force vss sforce
.model sforce sw(vt={vdd/2} ron=100 roff=1e12)
.ends lpf_behav
