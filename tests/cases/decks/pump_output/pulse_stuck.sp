an output that never leaves the low rail
Vdd vdd 0 {vdd}
Vout out_p 0 pwl(0 0 1n 0 1.1n {0.05*vdd} 2n {0.05*vdd} 2.1n 0)
.control
tran 10p 4n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
