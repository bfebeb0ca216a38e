div4 drawn: highest divided input with Ibias at its calibrated code, over the control window

* Drive at the smallest oscillator swing that the vco_swing row allows.
.param amp = 0.25
.param fin = 6.24g
.param drive = 0
.param vc = 0.6
.param b4 = 1
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vc}
Vb4 ibias4 0 {vdd*b4}
Vb3 ibias3 0 {vdd*b3}
Vb2 ibias2 0 {vdd*b2}
Vb1 ibias1 0 {vdd*b1}
Vb0 ibias0 0 {vdd*b0}

* bias block: the DAC takes the bias block's own reference current, so the calibrated code is the part's
Xbias en ib_cp ib_ota ib ib_c2c vdd 0 bias
Rcp ib_cp vdd 20k
.nodeset v(xbias.vn)=0.36 v(xbias.vp)=0.69 v(xbias.vg)=0.46 v(xbias.nref)=0.43 v(xbias.ncas)=0.57

Xctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib ib_ota vbiasp vdd 0 div4_ctrl

* oscillator tank through 100 ohm a side
Voscp oscp 0 sin({vdd/2} {amp*drive} {fin})
Voscn oscn 0 sin({vdd/2} {-amp*drive} {fin})
Roscp oscp clk_p 100
Roscn oscn clk_n 100

Xdiv clk_p clk_n vbiasp i_p i_n q_p q_n vdd 0 div4

* next stage as on the part, as in benches/div4.sp
Xc2c q_p q_n ib_c2c clk4 vdd 0 c2c
Xdiv8 clk4 en fb fb2 vdd 0 div8
Cgate clk4 0 20f
Cfb fb 0 30f
Cw_fb fb 0 6f
Cfb2 fb2 0 20f
Cw_clk4 clk4 0 8f

* 0.3 fC across the divider outputs starts the free-running ring
Ikick q_n q_p pulse(0 10u 0.2n 10p 10p 20p)

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes of div8.
.options rshunt=1e10

.csparam supply={vdd}
.control
set num_threads=1

* Crossings are found by vector arithmetic, since meas prints its results in the form of
* a figure. Every vector the loops use is made here, before the first simulation, so it lives in the
* constant plot. A vector first made after a tran belongs to that plot and is gone after the next one.
let settle = 3n
let cycles = 4
let shown = 0
let trial = 0
let tstep = 0
let window = 0
let divided = 0
let direction = 1
let position = 0
let volts = 0
let good = 0
let bad = 0
let searching = 0
let index = 0
let centre = 6.24
let coarse = 0.4
let stride = 0.4
let fine = 0.1
let share = vector(3)
let share[0] = 0.5
let share[1] = 0.75
let share[2] = 0.25
let edge_high = vector(3)
let free_ghz = 0
let trim_ghz = 0
let fmax_own = 100
let own_code = 0
let own_free = 0
.include measure/div4_cal_setup.ngspice

* mid-rail starts where the upper edge sat at tt on the drawn block, as a multiple of four times the
* free-running frequency
let reach_high = 1.27

* One run, trimmed and divided at the corner's own temperature. The div4 bench of signoff/trock.toml
* holds the calibrated codes across temperature on the same extracted block.
let corner = -300
let corner = $temp
if corner lt -273
  echo "no corner temperature, so the bench stops"
  quit 1
end
let heat = corner
let run = 0
let runs = 1
* ngspice takes a one-element vector for a scalar, which can't be indexed, so these hold two
let trim_temp = vector(2)*0 + corner
let divide_temp = vector(2)*0 + corner
let run_code = vector(2)
let run_high = vector(2)

* calibration with vctrl forced to mid-rail and the clock at its common mode
let volts = supply/2
alterparam vc = $&volts
alterparam drive = 0
.include measure/div4_calibrate.ngspice
let trim_ghz = freerun[best]/1e9
let free_ghz = trim_ghz
let run_code[0] = best
echo "calibrated at $&heat C: code $&best, clk4 $&trim_ghz GHz"

* a code that does not fit fails the calibration, and the run counts as no range at all
if calibrated eq 0
  echo "calibrated at $&heat C: code $&best does not fit, so the calibration fails"
end
let bit4 = floor(best/16)
let bit3 = floor(best/8) - 2*floor(best/16)
let bit2 = floor(best/4) - 2*floor(best/8)
let bit1 = floor(best/2) - 2*floor(best/4)
let bit0 = best - 2*floor(best/2)
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam drive = 1

* The upper edge is found as in benches/div4.sp: in coarse steps up until division fails, then by
* halving down to the fine step, and the last input that divided is the edge. A pass needs the mean
* output period in each of two windows of 4.5 output periods within 0.2 % of four input periods.
* Mid-rail goes first and each window end starts from its edge in fine steps. The lower edge is left
* to that bench, since the drawn block's row is its highest input alone.
let index = 0
while index lt 3
  let edge_high[index] = 100
  let index = index + 1
end
let position = 0
while position lt 3
  let volts = supply*share[position]
  alterparam vc = $&volts
  if calibrated
    let stride = coarse
    if position eq 0
      let trial = floor(40*free_ghz*reach_high + 0.5)/10
      if free_ghz eq 0
        let trial = centre
      end
    else
      let trial = edge_high[0]
      let stride = fine
      if trial eq 0
        let trial = centre
        let stride = coarse
      end
    end
    let good = 0
    let bad = 0
    let searching = 1
    while searching
      let hz = trial*1e9
      let tstep = 1/(50*hz)
      let window = (cycles + 0.5)*4/hz
      let stop = settle + 2*window + 4/hz
      alterparam fin = $&hz
      reset
      option temp = $&heat
      tran $&tstep $&stop
      .include measure/div4_divided.ngspice
      echo "$&heat C, vctrl $&volts V, input $&trial GHz: divided $&divided"
      .include measure/div4_search.ngspice
    end

    .include measure/div4_layout_edge.ngspice
  end
  let position = position + 1
end

.include measure/div4_layout_window.ngspice
let index = 0
while index lt 3
  let ghz = edge_high[index]
  let volts = supply*share[index]
  echo "vctrl $&volts V: divides up to $&ghz GHz"
  let index = index + 1
end
let own_free = free_ghz
let ghz = run_high[0]
echo "trimmed and divided at $&heat C: code $&best, divides up to $&ghz GHz"

.include measure/div4_layout_range.ngspice
.endc

.end
