a runt that crosses vdd/2 and falls back from 0.7 vdd, between two whole pulses
Vdd vdd 0 {vdd}
* the runt is back under 0.1 vdd at 2.38 ns
Vout out_p 0 pwl(0 0 1n 0 1.02n {vdd} 1.5n {vdd} 1.52n 0 2n 0 2.05n {0.7*vdd} 2.3n {0.7*vdd} 2.4n 0 3n 0 3.02n {vdd} 3.5n {vdd} 3.52n 0)
.control
tran 5p 4.5n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
