div4_ctrl tracking on an operating point alone, so there is no window to take a worst over

.param vdd = 1.2
.param r1 = 65k
.param ibias = 255u
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Rctrl vctrl 0 10k
Ibase 0 a {ibias + 10u}
Gtrack 0 a vctrl 0 {1/r1}
Vidc a b 0
Rload b 0 1k
Vpar1 par_r1 0 {r1}
Vpar2 par_ibias 0 {ibias}

.control
set num_threads=1
set numdgt=10
op
.include benches/measure/div4_ctrl_tracking.ngspice
.endc
.end
