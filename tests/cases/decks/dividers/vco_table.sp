oscillator tuning table from stand-in tanks with straight band curves of known spacing and gain

* Band b runs at centre + b*spacing + gain*(vctrl - vdd/2), which puts adjacent bands of the
* 0.3 GHz span of a 0.5 GHz/V gain over the window 0.2 GHz apart at the default spacing.
.param freq = 6g
.param side = 0.3
.param centre = 5.9g
.param spacing = 0.1g
.param gain = 0.5g
Vp tank_p 0 sin(0.65 {side} {freq})
Vn tank_n 0 sin(0.65 {-side} {freq})
Rp tank_p 0 1k
Rn tank_n 0 1k

.csparam centre_hz = {centre}
.csparam spacing_hz = {spacing}
.csparam gain_hz = {gain}
.control
set num_threads=1
set numdgt=10
let supply = 1.2
let share = vector(4)
let share[0] = 0.25
let share[1] = 0.375
let share[2] = 0.625
let share[3] = 0.75
let settle = 0.8e-9
let stop = 2.5e-9
let rows = 0
let runs = 1
let error_mv = 0
let band = 0
let index = 0
let volts = 0
let wanted = 0
while band lt 16
  let index = 0
  while index lt 4
    let volts = supply*share[index]
    let wanted = centre_hz + band*spacing_hz + gain_hz*(volts - supply/2)
    alterparam freq = $&wanted
    reset
    tran 3p $&stop 0 3p
    .include benches/measure/vco_frequency.ngspice
    .include benches/measure/vco_point.ngspice
    destroy all
    let index = index + 1
  end
  let band = band + 1
end
.endc
.end
