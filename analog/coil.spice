* Ideal R, L and C stand in for the coil because the kit has no inductor model
.subckt coil tank_p tank_n vss
L1 tank_p mid_p 0.5n
* Q of 10 at 6.24 GHz and 27 C. The loss follows the TopMetal2 sheet resistance (SG13G2 Process
* Specification, section 2.13, TC1RSTM2 = 3800 ppm/K), so Q is 13.4 at -40 C and 7.3 at 125 C.
R1 mid_p mid_n 3.92 tc1=3.8e-3
L2 mid_n tank_n 0.5n
C1 tank_p vss 20f $ winding to substrate
C2 tank_n vss 20f
.ends
