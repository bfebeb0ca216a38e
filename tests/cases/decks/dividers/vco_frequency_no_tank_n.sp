oscillator period count with the tank's negative side missing

Vp tank_p 0 sin(0.65 0.3 6.2g 0.05n)
Rp tank_p 0 1k

.control
set num_threads=1
set numdgt=10
let settle = 0.8e-9
let stop = 2.5e-9
tran 3p $&stop 0 3p
.include benches/measure/vco_frequency.ngspice
echo "hz = $&hz"
.endc
.end
