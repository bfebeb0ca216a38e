c2c check
.param f=1.55e9 amp=0.2 cm=0.6 settle=300n
Vdd vdd 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* divide-by-4 outputs, 0.2 V peak per side, through 100 ohm
Vp srcp 0 dc {cm} sin({cm} {amp} {f} 0 0 0)
Vn srcn 0 dc {cm} sin({cm} {amp} {f} 0 0 180)
Rp srcp in_p 100
Rn srcn in_n 100

* bias block sink, with the output resistance of a transistor sink
Ib ib 0 50u
Rib ib 0 1meg

Xdut in_p in_n ib clk4 vdd 0 c2c

* div8 and an estimate of the output gate
Xload clk4 vdd_load fb fb2 vdd_load 0 div8
Cgate clk4 0 20f
Cfb fb 0 30f
Cfb2 fb2 0 20f

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes.
.options method=trap rshunt=1e10
.tran {0.02/f} {settle+10/f}

* first full cycle after the loop has settled
.meas tran rise1 when v(clk4)={vdd/2} rise=1 td={settle}
.meas tran rise6 when v(clk4)={vdd/2} rise=6 td={settle}
.meas tran fall1 when v(clk4)={vdd/2} fall=1 td={settle}
.meas tran fall2 when v(clk4)={vdd/2} fall=2 td={settle}
.meas tran duty_pct param='((fall1 > rise1 ? fall1 : fall2) - rise1)*f*100'
.meas tran period_ps param='(rise6-rise1)/5*1e12'

* from the input crossing to the clk4 rising edge
.meas tran cross when v(in_p)={cm} rise=1 td={settle}
.meas tran delay_ps param='(rise1 > cross ? rise1 - cross : rise1 - cross + 1/f)*1e12'

.meas tran supply avg i(Vdd) from={settle} to={settle+10/f}
.meas tran power_uw param='-supply*vdd*1e6'
.end
