* Behavioural oscillator: integrated phase, tuning linear in vctrl and the band code
.subckt vco_behav tank_p tank_n vctrl band2 band1 band0 en vdd vss
.param f_center=6.24g step=0.016 kvco=330meg amplitude=0.45
Bcode code vss V = 4*(v(band2) > vdd/2) + 2*(v(band1) > vdd/2) + (v(band0) > vdd/2)
Bfrequency frequency vss V = f_center*(1 + step*(3.5 - v(code))) + kvco*(v(vctrl) - v(vdd)/2)
Bphase vss phase I = time > 0 ? 2*3.14159265358979*v(frequency)*1e-9 : 0
Cphase phase vss 1n
Rphase phase vss 1e15
Bp drive_p vss V = v(vdd)/2 + (v(en) > vdd/2 ? amplitude*sin(v(phase)) : 0)
Bn drive_n vss V = v(vdd)/2 - (v(en) > vdd/2 ? amplitude*sin(v(phase)) : 0)
Rp drive_p tank_p 1
Rn drive_n tank_n 1
.ends vco_behav
