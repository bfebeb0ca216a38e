an output with one rising edge only
Vdd vdd 0 {vdd}
Vout out_p 0 pwl(0 0 1n 0 1.02n {vdd})
.control
tran 10p 4n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
