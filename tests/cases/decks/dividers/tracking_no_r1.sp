div4_ctrl tracking with the R1 node missing

.param vdd = 1.2
.param ibias = 255u
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Rctrl vctrl 0 10k
Ibase 0 a {ibias}
Gtrack 0 a vctrl 0 {1/65k}
Vidc a b 0
Rload b 0 1k
Vpar2 par_ibias 0 {ibias}

.control
set num_threads=1
set numdgt=10
op
let vsupply = v(vdd)
let vlow = vsupply/4
let vhigh = 3*vsupply/4
dc vctrl $&vlow $&vhigh 0.01
.include benches/measure/div4_ctrl_tracking.ngspice
.endc
.end
