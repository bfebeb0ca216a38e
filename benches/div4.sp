div4: divided input range with Ibias at its calibrated code, over the control window and across temperature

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

* The start from 0 V (rest = 0, rise = 1n) ramps every supply and the oscillator's hold level from 0 V.
* Otherwise they stay at their levels, and the ramp's end at 1 s puts no breakpoint into any run.
.param rest = 1
.param rise = 1
Vdd vdd 0 pwl(0 {vdd*rest} {rise} {vdd})
Ven en 0 pwl(0 {vdd*rest} {rise} {vdd})
Vctrl vctrl 0 pwl(0 {vc*rest} {rise} {vc})
Vb4 ibias4 0 pwl(0 {vdd*b4*rest} {rise} {vdd*b4})
Vb3 ibias3 0 pwl(0 {vdd*b3*rest} {rise} {vdd*b3})
Vb2 ibias2 0 pwl(0 {vdd*b2*rest} {rise} {vdd*b2})
Vb1 ibias1 0 pwl(0 {vdd*b1*rest} {rise} {vdd*b1})
Vb0 ibias0 0 pwl(0 {vdd*b0*rest} {rise} {vdd*b0})

* bias block: the DAC takes the bias block's own reference current, so the calibrated code is the part's
Xbias en ib_cp ib_ota ib ib_c2c vdd 0 bias
Rcp ib_cp vdd 20k
.nodeset v(xbias.vn)=0.36 v(xbias.vp)=0.69 v(xbias.vg)=0.46 v(xbias.nref)=0.43 v(xbias.ncas)=0.57

Xctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib ib_ota vbiasp vdd 0 div4_ctrl

* oscillator tank through 100 ohm a side
Vhold hold 0 pwl(0 {vdd/2*rest} {rise} {vdd/2})
Voscp oscp hold sin(0 {amp*drive} {fin})
Voscn oscn hold sin(0 {-amp*drive} {fin})
Roscp oscp clk_p 100
Roscn oscn clk_n 100

Xdiv clk_p clk_n vbiasp i_p i_n q_p q_n vdd 0 div4

* next stage as on the part: converter and divide-by-8
Xc2c q_p q_n ib_c2c clk4 vdd 0 c2c
Xdiv8 clk4 en fb fb2 vdd 0 div8

* The output gate's clk4 inputs stand as 20 fF, as in the chain bench. The whole gate
* costs a third more time a run and moves nothing that the divider sees through the converter.
Cgate clk4 0 20f

* detector and logic on fb and fb2, wires between blocks
Cfb fb 0 30f
Cw_fb fb 0 6f
Cfb2 fb2 0 20f
Cw_clk4 clk4 0 8f

* 0.3 fC across the divider outputs starts the free-running ring, as in the chain bench. We kick it
* rather than set an imbalance by .ic, which moves the converter's slow nodes away from their running
* state, so that a short count then reads several codes slow.
Ikick q_n q_p pulse(0 10u 0.2n 10p 10p 20p)

* latched state for the start check (latched = 1, release = 10p)
* Both outputs of latches 1 and 3 are held at 0.2 V and both of latches 2 and 4 at vdd through 10 ohm for
* the operating point, and let go over the first 10 ps.
.param latched = 0
.param release = 1
Vlatch latch 0 pwl(0 {latched} {release} 0)
Bl1p xdiv.l1_p 0 i=v(latch)*(v(xdiv.l1_p) - 0.2)/10
Bl1n xdiv.l1_n 0 i=v(latch)*(v(xdiv.l1_n) - 0.2)/10
Bl3p xdiv.l3_p 0 i=v(latch)*(v(xdiv.l3_p) - 0.2)/10
Bl3n xdiv.l3_n 0 i=v(latch)*(v(xdiv.l3_n) - 0.2)/10
Bip i_p 0 i=v(latch)*(v(i_p) - v(vdd))/10
Bin i_n 0 i=v(latch)*(v(i_n) - v(vdd))/10
Bqp q_p 0 i=v(latch)*(v(q_p) - v(vdd))/10
Bqn q_n 0 i=v(latch)*(v(q_n) - v(vdd))/10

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
let wanted = 0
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
let edge_low = vector(3)
let own_high = vector(3)
let own_low = vector(3)
let free_ghz = 0
let trim_ghz = 0
let trimmed_at = 0
let fmin_own = 0
let fmax_own = 100
let fmin_cross = 0
let fmax_cross = 100
let worst = 1
let own_code = 0
let cross_code = 0
let own_free = 0
.include measure/div4_cal_setup.ngspice
.include measure/div4_start_setup.ngspice

* mid-rail starts as multiples of four times the free-running frequency, the upper one where that
* edge sat at tt on the drawn block
let reach_high = 1.27
let reach_low = 0.48

* A part keeps its calibrated code when it warms or cools in lock. The first run trims and divides
* at the corner's own temperature, and the further runs divide with the code trimmed at the far end
* of the specification's range: a corner at one end divides at its own temperature with the other
* end's code, and a corner inside the range (tt) runs both ways round. The other way round at ss and
* ff (trimmed hot and divided cold at ss, trimmed cold and divided hot at ff) is a crossing of
* process and temperature, so it is left to the crossings outside CI, whose slow-cold and fast-hot
* corners get it from this same rule at their own supply.
.include measure/div4_runs.ngspice
let run_code = vector(3)
let run_high = vector(3)
let run_low = vector(3)

let run = 0
while run lt runs

  * calibration with vctrl forced to mid-rail and the clock at its common mode, then a count of the
  * chosen code at the divide temperature
  let volts = supply/2
  alterparam vc = $&volts
  alterparam drive = 0
  let heat = trim_temp[run]
  .include measure/div4_calibrate.ngspice
  let trim_ghz = freerun[best]/1e9
  let free_ghz = trim_ghz
  let run_code[run] = best
  if run eq 0
    let start_hz = freerun[start_code]
  end
  let heat = divide_temp[run]
  let trimmed_at = trim_temp[run]
  if run gt 0
    let code = best
    .include measure/div4_count_run.ngspice
    let free_ghz = ghz
  end
  echo "calibrated at $&trimmed_at C: code $&best, clk4 $&trim_ghz GHz there and $&free_ghz GHz at $&heat C"

  * a code that does not fit fails the calibration, and the run counts as no range at all
  if calibrated eq 0
    echo "calibrated at $&trimmed_at C: code $&best does not fit, so the calibration fails"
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

  * Each edge is found in coarse steps outward until division fails, then by halving down to
  * the fine step; the last input that divided is the edge. A pass needs the mean output period in
  * each of two windows of 4.5 output periods within 0.2 % of four input periods. In the first run
  * mid-rail goes first, each window end starts from its edge in fine steps, since the edges there lay
  * within a step or two of mid-rail's at every corner, and a failed start steps back toward the
  * centre. The further runs search only the ends that were worst in every run so far, the
  * upper edge at vdd/4 and the lower edge at 3vdd/4, each from the first run's edge there and in
  * fine steps, since that start lies within a step or two of the edge. The upper start is scaled by
  * the square root of the change in free-running frequency, which is how that edge moved between
  * -40 and 125 C at tt, while the lower edge hardly moved.
  let index = 0
  while index lt 3
    let edge_high[index] = 100
    let edge_low[index] = 0
    let index = index + 1
  end
  let position = 0
  while position lt 3
    let volts = supply*share[position]
    alterparam vc = $&volts
    let direction = 1
    while direction ge -1
      let wanted = 1
      if run gt 0
        let wanted = (position eq 2)*(direction gt 0) + (position eq 1)*(direction lt 0)
      end
      let wanted = wanted*calibrated
      if wanted
        let stride = coarse
        if run eq 0
          if position eq 0
            if direction gt 0
              let trial = floor(40*free_ghz*reach_high + 0.5)/10
            else
              let trial = floor(40*free_ghz*reach_low + 0.5)/10
            end
            if free_ghz eq 0
              let trial = centre
            end
          else
            if direction gt 0
              let trial = edge_high[0]
            else
              let trial = edge_low[0]
            end
            let stride = fine
            if trial eq 0 or trial eq 100
              let trial = centre
              let stride = coarse
            end
          end
        else
          if direction gt 0
            let trial = own_high[position]
            if trial gt 0 and own_free gt 0
              let trial = floor(10*trial*sqrt(free_ghz/own_free) + 0.5)/10
            end
          else
            let trial = own_low[position]
          end
          if trial eq 0 or trial eq 100
            let trial = centre
          end
          let stride = fine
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

        .include measure/div4_edge.ngspice
      end
      let direction = direction - 2
    end
    let position = position + 1
  end

  .include measure/div4_window.ngspice
  if run eq 0
    let index = 0
    while index lt 3
      let own_high[index] = edge_high[index]
      let own_low[index] = edge_low[index]
      let shown = edge_low[index]
      let ghz = edge_high[index]
      let volts = supply*share[index]
      echo "vctrl $&volts V: divides from $&shown to $&ghz GHz"
      let index = index + 1
    end
    let own_free = free_ghz
  end
  let shown = run_low[run]
  let ghz = run_high[run]
  let trimmed_at = trim_temp[run]
  echo "trimmed at $&trimmed_at C and divided at $&heat C: code $&best, divides from $&shown to $&ghz GHz"
  let run = run + 1
end

* starts at the reset code from the latched state and from 0 V, free-running at the corner's own
* temperature with vctrl at mid-rail
let heat = corner
let volts = supply/2
alterparam vc = $&volts
alterparam drive = 0
.include measure/div4_starts.ngspice

.include measure/div4_range.ngspice
.endc

.end
