* Behavioural filter: ideal R, C1 and C2
.subckt lpf_behav vctrl vdd vss
R1 vctrl n1 16k
C1 n1 vss 13.6p
C2 vctrl vss 0.1p
.ends lpf_behav
