div4_ctrl tracking on a stand-in Idc of known gain and offset

* Idc = Ibias + offset + gain*Vctrl/R1 flows from node a through the series source vidc.
.param vdd = 1.2
.param r1 = 65k
.param ibias = 255u
.param gain = 1
.param offset = 0
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Rctrl vctrl 0 10k
Ibase 0 a {ibias + offset}
Gtrack 0 a vctrl 0 {gain/r1}
Vidc a b 0
Rload b 0 1k
Vpar1 par_r1 0 {r1}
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
