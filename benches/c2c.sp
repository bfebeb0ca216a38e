c2c check, driven by the divide-by-4 at the locked frequency
.param fin=6.24g amp=0.35 settle=80n

Vdd vdd 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vdd/2}

* the middle code
Vb4 ibias4 0 {vdd}
Vb3 ibias3 0 0
Vb2 ibias2 0 0
Vb1 ibias1 0 0
Vb0 ibias0 0 0

* bias block sinks, with the output resistance of a transistor sink
* the bias block's DAC reference at tt, which puts code 16 near the Idc of the part's calibrated code
Iib ib 0 48u
Iota ib_ota 0 20u
Ic2c ib_c2c 0 50u
Rib ib_c2c 0 1meg

* oscillator tank at its smallest swing, through 100 ohm a side
Voscp oscp 0 sin({vdd/2} {amp} {fin})
Voscn oscn 0 sin({vdd/2} {-amp} {fin})
Roscp oscp clk_p 100
Roscn oscn clk_n 100

Xctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib ib_ota vbiasp vdd 0 div4_ctrl
Xdiv clk_p clk_n vbiasp i_p i_n q_p q_n vdd 0 div4
Xdut q_p q_n ib_c2c clk4 vdd_c2c 0 c2c

* div8 and an estimate of the output gate
Xload clk4 vdd_load fb fb2 vdd_load 0 div8
Cgate clk4 0 20f
Cfb fb 0 30f
Cfb2 fb2 0 20f

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes.
.options method=trap rshunt=1e10
.tran {0.02/fin} {settle+44/fin}

.include measure/c2c.ngspice

.end
