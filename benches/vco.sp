Trock oscillator bench: steady-state tuning curves over the control window

* oscillator as the part loads it
* The same lines as the loop and model benches' oscillator (benches/blocks.py, oscillator_and_divider):
* the divide-by-4 with its control at code 16 and its converter, the filter on vctrl and the analog
* top's wire loads. The tank's 8 fF a side alone move the oscillator by about 0.3 %.
Xbias en ib_cp ib_ota ib_dac ib_c2c vdd 0 bias
Xvco tank_p tank_n vctrl band3 band2 band1 band0 en vdd 0 vco
Xcoil tank_p tank_n 0 coil
Xctrl vctrl i4 i3 i2 i1 i0 en ib_dac ib_ota vbiasp vdd 0 div4_ctrl
Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 div4
Xc2c q_p q_n ib_c2c clk4 vdd 0 c2c
Xlpf vctrl 0 vdd 0 lpf
Rcp ib_cp vdd 20k
Cload_clk4 clk4 0 20f
Cw_vctrl vctrl 0 10f
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f
Cw_clk4 clk4 0 8f
.nodeset v(xbias.vn)=0.36 v(xbias.vp)=0.69 v(xbias.vg)=0.46 v(xbias.nref)=0.43 v(xbias.ncas)=0.57
Vi4 i4 0 {vdd}
Vi3 i3 0 0
Vi2 i2 0 0
Vi1 i1 0 0
Vi0 i0 0 0

* window comparators on a control voltage of their own, swept once to find their trips
Xvwin vctrl_sweep en trip_hi trip_lo vdd 0 vwin
Vsweep vctrl_sweep 0 0
Chi trip_hi 0 5f
Clo trip_lo 0 5f

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* control voltage, set through 1 kohm onto the filter as in the other benches
.param vc = 0.3
Vctrl vctrl_source 0 {vc}
Rctrl vctrl_source vctrl 1k

* band code, driven straight as in the loop's chain runs and the model bench
.param b3 = 0 b2 = 0 b1 = 0 b0 = 0
Vband3 band3 0 {b3*vdd}
Vband2 band2 0 {b2*vdd}
Vband1 band1 0 {b1*vdd}
Vband0 band0 0 {b0*vdd}

* starting state of the running oscillator
* The tank starts at its common mode with a differential step across the coil, whose current
* then holds about the energy of the final swing. Every slow node starts where it runs, so the
* AC-coupled varactor and divider load gates need not settle through their 20 kohm resistors.
.param kick = 0.08
.param ic_cm = 0.65 ic_vctrl = 0.3 ic_top = 1.17 ic_tail = 0.15 ic_vbiasp = 0.58
.param ic_bias_low = 0.70 ic_bias_high = 1.2
.param ic_gate_low_p = 0.70 ic_gate_low_n = 0.70 ic_gate_high_p = 1.2 ic_gate_high_n = 1.2
.param ic_ga = 0.58 ic_gb = 0.58
.ic v(tank_p)={ic_cm + kick/2} v(tank_n)={ic_cm - kick/2} v(vctrl)={ic_vctrl} v(vbiasp)={ic_vbiasp}
.ic v(xvco.top)={ic_top} v(xvco.tail)={ic_tail} v(xvco.bias_low)={ic_bias_low} v(xvco.bias_high)={ic_bias_high}
.ic v(xvco.gate_low_p)={ic_gate_low_p} v(xvco.gate_low_n)={ic_gate_low_n}
.ic v(xvco.gate_high_p)={ic_gate_high_p} v(xvco.gate_high_n)={ic_gate_high_n}
.ic v(xdiv4.ga)={ic_ga} v(xdiv4.gb)={ic_gb}

* divider ring in one state of its count
* Left balanced, the ring sits still for about 4 ns before it divides, and the tank runs 0.2 %
* slow meanwhile because the divider's load differs.
.param ring_cm = 1.07 ring = 0.2
.ic v(xdiv4.l1_p)={ring_cm + ring/2} v(xdiv4.l1_n)={ring_cm - ring/2}
.ic v(xdiv4.l3_p)={ring_cm - ring/2} v(xdiv4.l3_n)={ring_cm + ring/2}

.csparam supply={vdd}
.options method=trap

.control
* Vectors used across analyses are made here, before the first one, so that they live in the
* constant plot. State index: 0 tank common mode, 1 vctrl, 2 top, 3 tail, 4 vbiasp, 5 bias_low,
* 6 bias_high, 7 and 8 low varactor gates, 9 and 10 high varactor gates, 11 and 12 divider load
* gates.
let points = 4
let nodes = 13
* points at vdd/4, the two trips and 3vdd/4, which are all that the figures read
let point_v = vector(points)
let trips = vector(2)
let half = 0
let sweep_end = 0
let below = 0
let above = 0
let crossed = 0
let n = 0
let lo_trip = 0
let hi_trip = 0
let dc = vector(nodes)
let state = vector(nodes)
let offset = vector(nodes)*0
let offset_before = vector(nodes)*0
let bank = vector(nodes*points)*0
let entry = 0
let means = vector(nodes)
let target = vector(nodes)
* eight rising crossings after the settling time, down to 4.7 GHz
let settle = 0.8e-9
let stop = 2.5e-9
let tolerance = 5e-3
let gain = 1.3
let vctrl_gain = 2.5
let vctrl_start = 0
let failures = 0
let rows = 0
let band = 0
let index = 0
let position = 0
let runs = 0
let settled = 0
let retried = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let volts = 0
let slope_low = 0
let supply_step = 0
let ring_dc = 0
let kick = 0.08
let first_peak = 0
let kick_change = 1
let swing = 0
let hz = 0
let slow_error = 0
let fast_error = 0
let s0 = 0
let s1 = 0
let s2 = 0
let s3 = 0
let s4 = 0
let s5 = 0
let s6 = 0
let s7 = 0
let s8 = 0
let s9 = 0
let s10 = 0
let s11 = 0
let s12 = 0
let error_mv = 0
let ghz = 0

* The trips, from a 1 mV sweep of the comparators' own input: lo falls as vctrl rises past the lower
* one, hi rises past the upper one. Each is interpolated between the two sweep points around it.
let sweep_end = supply
dc Vsweep 0 $&sweep_end 1m
let half = supply/2
let n = length(v(vctrl_sweep))
let below = v(trip_lo)[0,n-2] - half
let above = v(trip_lo)[1,n-1] - half
let crossed = (below ge 0)*(above lt 0)
let trips[0] = vecmin((v(vctrl_sweep)[0,n-2] + 1e-3*below/(below - above + 1 - crossed))*crossed + (1 - crossed)*1e3)
let below = v(trip_hi)[0,n-2] - half
let above = v(trip_hi)[1,n-1] - half
let crossed = (below lt 0)*(above ge 0)
let trips[1] = vecmin((v(vctrl_sweep)[0,n-2] - 1e-3*below/(above - below + 1 - crossed))*crossed + (1 - crossed)*1e3)
destroy all
if trips[0] ge supply/2 or trips[1] le supply/2 or trips[1] ge 3*supply/4 or trips[0] le supply/4
  echo "vco: the window comparators' trips were not found either side of mid-rail"
  quit 1
end
echo lo_trip_v hi_trip_v > trips.txt
let lo_trip = trips[0]
let hi_trip = trips[1]
echo $&lo_trip $&hi_trip >> trips.txt
let point_v[0] = supply/4
let point_v[1] = trips[0]
let point_v[2] = trips[1]
let point_v[3] = 3*supply/4

* Bands in turn, the control voltage up on even bands and down on odd ones. A point starts from the
* state of its neighbour along the first band, and from the band before at the same control voltage
* after that, which lands within about 2 mV of the running state.
dowhile band < 16
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*bit3
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  let index = 0
  dowhile index < points
    let position = index
    if bit0 eq 1
      let position = points - 1 - index
    end
    let volts = point_v[position]

    * bias point with the tank still, once a corner
    * Only vctrl, vbiasp and the divider load gates move with vctrl at DC, and the offsets carried
    * from the last point already hold their change.
    alterparam vc = $&volts
    alterparam b3 = $&bit3
    alterparam b2 = $&bit2
    alterparam b1 = $&bit1
    alterparam b0 = $&bit0
    if band eq 0 and index eq 0
      reset
      op
      let dc[0] = (v(tank_p) + v(tank_n))/2
      let dc[2] = v(xvco.top)
      let dc[3] = v(xvco.tail)
      let dc[4] = v(vbiasp)
      let dc[5] = v(xvco.bias_low)
      let dc[6] = v(xvco.bias_high)
      let dc[7] = v(xvco.gate_low_p)
      let dc[8] = v(xvco.gate_low_n)
      let dc[9] = v(xvco.gate_high_p)
      let dc[10] = v(xvco.gate_high_n)
      let dc[11] = v(xdiv4.ga)
      let dc[12] = v(xdiv4.gb)
      let ring_dc = v(xdiv4.l1_p)
      alterparam ring_cm = $&ring_dc
      destroy all

      * The low group's bias hangs on top through the diode, so its share of a change of top is
      * taken from a second operating point 10 mV up in supply. The high group's sits at vdd.
      let supply_step = supply + 0.01
      alter Vdd dc = $&supply_step
      op
      let slope_low = (v(xvco.bias_low) - dc[5])/(v(xvco.top) - dc[2])
      alter Vdd dc = $&supply
      destroy all
    end
    let dc[1] = volts

    * offsets from the running state carried over, in a straight line along the first band
    let state = dc + offset
    if band eq 0 and index ge 2
      let state = dc + 2*offset - offset_before
    end
    if band gt 0
      let entry = 0
      dowhile entry < nodes
        let state[entry] = dc[entry] + bank[nodes*position + entry]
        let entry = entry + 1
      end
    end

    * rerun from the measured running state until every slow node sits at its bias
    let runs = 0
    let settled = 0
    let retried = 0
    dowhile settled eq 0
      let s0 = state[0]
      let s1 = state[1]
      let s2 = state[2]
      let s3 = state[3]
      let s4 = state[4]
      let s5 = state[5]
      let s6 = state[6]
      let s7 = state[7]
      let s8 = state[8]
      let s9 = state[9]
      let s10 = state[10]
      let s11 = state[11]
      let s12 = state[12]
      alterparam ic_cm = $&s0
      alterparam ic_vctrl = $&s1
      alterparam ic_top = $&s2
      alterparam ic_tail = $&s3
      alterparam ic_vbiasp = $&s4
      alterparam ic_bias_low = $&s5
      alterparam ic_bias_high = $&s6
      alterparam ic_gate_low_p = $&s7
      alterparam ic_gate_low_n = $&s8
      alterparam ic_gate_high_p = $&s9
      alterparam ic_gate_high_n = $&s10
      alterparam ic_ga = $&s11
      alterparam ic_gb = $&s12
      alterparam kick = $&kick
      reset
      * The loop and model benches' step. The trapezoidal rule reads the tank 0.13 % slow at 3.2 ps,
      * so a bench on 3 ps reads about 150 ppm above them.
      tran 3.2p $&stop 0 3.2p

      .include measure/vco_frequency.ngspice
      if rises ge 8
        * time averages over those periods
        let width = (time[1,n-1] - time[0,n-2])*(time[0,n-2] ge t_first)*(time[1,n-1] le t_last)
        let weight = width/mean(width)/2
        let x = (v(tank_p) + v(tank_n))
        let means[0] = mean(weight*(x[0,n-2] + x[1,n-1]))/2
        let x = v(vctrl)
        let means[1] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.top)
        let means[2] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.tail)
        let means[3] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(vbiasp)
        let means[4] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.bias_low)
        let means[5] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.bias_high)
        let means[6] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.gate_low_p)
        let means[7] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.gate_low_n)
        let means[8] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.gate_high_p)
        let means[9] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xvco.gate_high_n)
        let means[10] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xdiv4.ga)
        let means[11] = mean(weight*(x[0,n-2] + x[1,n-1]))
        let x = v(xdiv4.gb)
        let means[12] = mean(weight*(x[0,n-2] + x[1,n-1]))
      end
      if swing lt 0.05
        if retried eq 0
          let retried = 1
          let state = dc
          let kick = 0.08
          echo band $&band at $&volts V: restarting from the operating point after no oscillation
        else
          let failures = failures + 1
          let settled = 1
          echo band $&band at $&volts V: no steady oscillation
        end
      else
        * vctrl at its source, the low bias node and its gates where the mean of top puts them,
        * the high ones at vdd, fast nodes at their own mean
        let target = means
        let target[1] = dc[1]
        let target[5] = dc[5] + slope_low*(means[2] - dc[2])
        let target[6] = dc[6]
        let target[7] = target[5]
        let target[8] = target[5]
        let target[9] = target[6]
        let target[10] = target[6]
        let target[11] = means[4]
        let target[12] = means[4]
        let slow_error = vecmax(abs(means[5,12] - target[5,12]))
        * vctrl counts three times, since it moves all four varactor groups
        if 3*abs(means[1] - target[1]) gt slow_error
          let slow_error = 3*abs(means[1] - target[1])
        end
        let fast_error = vecmax(abs(means[2,4] - state[2,4]))
        if abs(means[0] - state[0]) gt fast_error
          let fast_error = abs(means[0] - state[0])
        end
        let error_mv = 1000*slow_error
        if fast_error gt slow_error
          let error_mv = 1000*fast_error
        end
        let runs = runs + 1
        let ghz = hz/1e9
        echo band $&band at $&volts V run $&runs: $&ghz GHz with a state error of $&error_mv mV
        if slow_error lt tolerance and fast_error lt 2*tolerance
          let settled = 1
          .include measure/vco_point.ngspice
        else
          if runs ge 6
            let failures = failures + 1
            let settled = 1
            echo band $&band at $&volts V: state not settled after $&runs runs
          end
        end

        * vctrl relaxes through the bench's 1 kohm within a run, so its start must move further
        let vctrl_start = state[1] - vctrl_gain*(means[1] - target[1])
        let state = state - gain*(means - target)
        let state[1] = vctrl_start
        let state[0] = means[0]
        let state[2] = means[2]
        let state[3] = means[3]
        let state[4] = means[4]

        * kick for the swing just measured, within a factor of two
        let kick_change = 2*swing/first_peak
        if kick_change gt 2
          let kick_change = 2
        end
        if kick_change lt 0.5
          let kick_change = 0.5
        end
        let kick = kick*kick_change
      end
      destroy all
    end
    let offset_before = offset
    let offset = state - dc
    let entry = 0
    dowhile entry < nodes
      let bank[nodes*position + entry] = offset[entry]
      let entry = entry + 1
    end
    let index = index + 1
  end
  let band = band + 1
end
if failures gt 0
  echo figures withheld: $&failures points did not reach a steady oscillation
  echo incomplete >> tuning.txt
end
.endc
.end
