a 210 ps high pulse whose rising edge rests at exactly vdd/2 for 10 ps
Vdd vdd 0 {vdd}
* crossings at 1.005, 1.505, 2.005 (where the plateau starts), 2.215, 3.005 and 3.505 ns
* The plateau is written as 0.6 V, because {vdd/2} from the parameter parser is not exactly half of
* v(vdd) and the stand-in needs samples exactly at vdd/2.
Vout out_p 0 pwl(0 0 1n 0 1.01n {vdd} 1.5n {vdd} 1.51n 0 2n 0 2.005n 0.6 2.015n 0.6 2.02n {vdd} 2.21n {vdd} 2.22n 0 3n 0 3.01n {vdd} 3.5n {vdd} 3.51n 0)
.control
tran 5p 4n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
