* Behavioural divider control: a bias level only, since the behavioural divider ignores it
.subckt div4_ctrl_behav vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib ib_ota vbiasp vdd vss
Rbias vdd vbiasp 10k
Rload vbiasp vss 30k
Rib ib vdd 20k
Rota ib_ota vdd 20k
.ends div4_ctrl_behav
