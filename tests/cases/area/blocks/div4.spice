* reference block for the area estimate: MOSFET 20 um2, rppd 20 um2, MIM 100 um2
.subckt div4 a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=10u l=1u as=5p ad=5p ps=12u pd=12u
XR1 a b vss rppd w=1u l=20u b=0
XC1 a vss cap_cmim w=10u l=10u
.ends div4
