a 230 ps high pulse, then a 260 ps low gap
Vdd vdd 0 {vdd}
* crossings at 1, 1.5, 2, 2.23, 3, 3.26 and 4 ns
Vout out_p 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.49n {vdd} 1.51n 0 1.99n 0 2.01n {vdd} 2.22n {vdd} 2.24n 0 2.99n 0 3.01n {vdd} 3.25n {vdd} 3.27n 0 3.99n 0 4.01n {vdd})
.control
tran 5p 5n
.include @measure@/outgate_pulse.ngspice
quit
.endc
.end
