* area case with a device of a kit that does not exist
.subckt wrong_kit a b vdd vss
XM1 a b vss vss nokit_nmos w=2u l=0.5u as=1p ad=2p ps=4u pd=4u
.ends wrong_kit
