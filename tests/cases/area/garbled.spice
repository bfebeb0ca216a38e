* area case with a width that is not a number
.subckt garbled a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2x l=0.5u as=1p ad=2p ps=4u pd=4u
.ends garbled
