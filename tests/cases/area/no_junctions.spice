* area case with a MOSFET that has no junction areas
.subckt no_junctions a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u
.ends no_junctions
