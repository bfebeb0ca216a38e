div4_ctrl: Idc against Ibias + Vctrl/R1 across the control window

* R1 is the typical rppd value (260 ohm a square, 250 squares), so the error at the
* resistor corners also contains the resistor's own spread
.param r1 = {260*250}
.param iref = 48u
* the DAC's 40-finger diode takes iref, and each unit is one finger's current scaled by the 1:4 sink
.param iunit = {4*iref/40}
.param base = 35
.param code = 16
.param ibias = {iunit*(base+code)}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vdd/2}

* code bits
Vb4 ibias4 0 {vdd*floor(code/16)}
Vb3 ibias3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vb2 ibias2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vb1 ibias1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vb0 ibias0 0 {vdd*(code - 2*floor(code/2))}

* bias block
Iib ib 0 {iref}
Iota ib_ota 0 20u

Xctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib ib_ota vbiasp vdd 0 div4_ctrl

* copy of the divider's load diode, Idc measured in series
Vidc vdiode vbiasp 0
XMD vdiode vdiode vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u

* R1 and Ibias as node voltages, for the script
Vpar1 par_r1 0 {r1}
Vpar2 par_ibias 0 {ibias}

.control
op
let vsupply = v(vdd)
let vlow = vsupply/4
let vhigh = 3*vsupply/4
dc vctrl $&vlow $&vhigh 0.01
.include measure/div4_ctrl_tracking.ngspice
.endc

.end
