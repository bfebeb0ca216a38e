* Ideal R, L and C stand in for the coil because the kit has no inductor model
.subckt coil tank_p tank_n vss
L1 tank_p mid_p 0.5n
R1 mid_p mid_n 3.92 $ Q of 10 at 6.24 GHz
L2 mid_n tank_n 0.5n
C1 tank_p vss 20f $ winding to substrate
C2 tank_n vss 20f
.ends
