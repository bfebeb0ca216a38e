oscillator period count on a stand-in tank of known frequency and swing

* Each side swings about its own common mode, so the difference swings by the sum of the two.
.param freq = 6.2g
.param side_p = 0.3
.param side_n = 0.3
.param cm_p = 0.65
.param cm_n = 0.65
Vp tank_p 0 sin({cm_p} {side_p} {freq})
Vn tank_n 0 sin({cm_n} {-side_n} {freq})
Rp tank_p 0 1k
Rn tank_n 0 1k

.control
set num_threads=1
set numdgt=10
let settle = 0.8e-9
let stop = 2.5e-9
tran 3p $&stop 0 3p
.include benches/measure/vco_frequency.ngspice
echo "hz = $&hz"
echo "swing = $&swing"
echo "rises = $&rises"
if rises ge 8
  echo "first_peak = $&first_peak"
end
.endc
.end
