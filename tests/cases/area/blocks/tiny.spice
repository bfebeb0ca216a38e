* tiny block for the area estimate: MOSFETs 4 + 2 um2, rppd 10 um2, MIM 100 um2
.subckt tiny a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u as=1p ad=2p ps=4u pd=4u $ 1 + 1 + 2 um2
XM2 a b vdd vdd sg13_lv_pmos w=4u
+ l=0.25u as=0.5p ad=0.5p ps=3u pd=3u
XR1 a b vss rppd w=1u l=10u b=0
XC1 a vss cap_cmim w=10u l=10u
Cwa a vss 5f
.ends tiny
