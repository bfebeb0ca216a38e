an output that starts at vdd/2 and falls to the low rail before its pulses
Vdd vdd 0 {vdd}
* crossings at 0.51, 1.01, 1.41, 2.01 and 2.41 ns
Vout out_p 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.52n 0 1n 0 1.02n {vdd} 1.4n {vdd} 1.42n 0 2n 0 2.02n {vdd} 2.4n {vdd} 2.42n 0)
.control
tran 5p 3n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
