shortest pulse of a 1.59 GHz square, ten cycles from 1 ns
Vdd vdd 0 {vdd}
.param tc={1/1.59e9}
Vout out_p 0 pulse(0 {vdd} {1n-10p} 20p 20p {tc/2-20p} {tc} 10)
.control
tran 10p 9n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
