chain: calibration count path from the free-running divide-by-4 to fb at every Ibias code

.param vc = 0.5
.param b4 = 0
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
Vvctrl vctrl 0 {vdd*vc}
Vb4 ibias4 0 {vdd*b4}
Vb3 ibias3 0 {vdd*b3}
Vb2 ibias2 0 {vdd*b2}
Vb1 ibias1 0 {vdd*b1}
Vb0 ibias0 0 {vdd*b0}

* bias, oscillator held off at its common mode, divider and count path as in the calibration
Xbias en ib_cp ib_ota ib_dac ib_c2c vdd 0 bias
Rcp ib_cp vdd 20k
Xvco tank_p tank_n vctrl off off off off vdd 0 vco
Xcoil tank_p tank_n 0 coil
Xctrl vctrl ibias4 ibias3 ibias2 ibias1 ibias0 en ib_dac ib_ota vbiasp vdd 0 div4_ctrl
Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 div4
Xc2c q_p q_n ib_c2c clk4 vdd 0 c2c
Xdiv8 clk4 en fb fb2 vdd 0 div8

* output gate on clk4, detector and logic on fb and fb2, wires between blocks
Cgate clk4 0 20f
Cw_clk4 clk4 0 8f
Cfb fb 0 30f
Cw_fb fb 0 6f
Cfb2 fb2 0 20f
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f

* 0.3 fC across the divider outputs, 10 mV where the ring does not grow at once
Ikick q_n q_p pulse(0 10u 0.2n 10p 10p 20p)

.nodeset v(xbias.vn)=0.36 v(xbias.vp)=0.69 v(xbias.vg)=0.46 v(xbias.nref)=0.43 v(xbias.ncas)=0.57

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes. A looser truncation check
* saves 15 % of the time, and gave the same frequency to six digits at tt code 0.
.options method=trap rshunt=1e10 trtol=20

.control
set num_threads=1

* Crossings are found by vector arithmetic, since meas prints its results in the form of a figure. Every
* vector the loop uses is made here, before the first simulation, so it lives in the constant plot.
let runs = 38
let run = 0
let code = 0
let fraction = 0.5
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let guess = 0.75e9
let stop = 0
let last_start = 2e-9
let attempt = 0
let pending = 0
let level = 0
let kick_mv = 0
let swing = 0
let start = 0
let running = 0
let edges_ring = 0
let edges_clk4 = 0
let edges_fb = 0
let counted = 0
let hz = 0
let ghz = 0
let mv = 0
let ns = 0
let volts = 0
let codes_running = 0
let codes_counted = 0
let ends_running = 0
let ends_counted = 0
let late_starts = 0
let free_min = 1e12
let free_max = 0

* the 32 codes at mid-rail, then codes 0, 16 and 31 at each end of the window
let run_code = vector(38)
let run_fraction = vector(38)*0 + 0.5
let run_code[32] = 0
let run_code[33] = 16
let run_code[34] = 31
let run_code[35] = 0
let run_code[36] = 16
let run_code[37] = 31
let run_fraction[32] = 0.25
let run_fraction[33] = 0.25
let run_fraction[34] = 0.25
let run_fraction[35] = 0.75
let run_fraction[36] = 0.75
let run_fraction[37] = 0.75

while run lt runs
  let code = run_code[run]
  let fraction = run_fraction[run]
  if run eq 32 or run eq 35
    let guess = 0.75e9
    let last_start = 2e-9
  end
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam vc = $&fraction

  * Codes run in ascending order and the frequency rises with the code, so the last code's frequency
  * leaves at least 13 clk4 periods after the start, which is taken from the last code with some margin.
  * A run that still ends too early for a whole fb period is repeated once, twice as long.
  let stop = 1.3*last_start + 1.5e-9 + 13/guess
  if stop lt 8e-9
    let stop = 8e-9
  end
  * A stop time that is not a whole number of steps can end in a step too small to solve.
  let stop = 1e-11*floor(stop/1e-11 + 1)

  let attempt = 0
  let pending = 1
  while pending
    reset
    * 40 steps a ring period at 2.5 GHz
    tran 10p $&stop 0 10p

    let level = v(vdd)[0]/2
    let ring = v(q_p) - v(q_n)
    let n = length(ring)
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let kick_mv = 1000*vecmax(abs(ring)*(time ge 0.2e-9)*(time le 0.3e-9))

    * ring swing over its last 3 ns, and the first time it reaches 90 % of that
    let tail_mask = time ge (stop - 3e-9)
    let swing = vecmax(ring*tail_mask) - vecmin(ring*tail_mask)
    let reached = abs(ring) ge 0.45*swing
    let start = vecmin(time*reached + (1 - reached)*1)

    * A ring that stays below 0.25 V peak to peak, or reaches its swing only after 10 ns, has not
    * started properly. That is the divider's own fault and is reported, not taken as a miscount. At
    * ff_cold the operating point can also land in a latched state of the ring, which no kick leaves.
    let running = (swing ge 0.25)*(start le 10e-9)

    * rising crossings of the ring, clk4 and fb
    let r0 = ring[0,n-2]
    let r1 = ring[1,n-1]
    let ring_up = (r0 lt 0)*(r1 ge 0)
    let ring_at = t0 + (t1 - t0)*(-r0)/((r1 - r0)*ring_up + 1 - ring_up)
    let c0 = v(clk4)[0,n-2] - level
    let c1 = v(clk4)[1,n-1] - level
    let clk4_up = (c0 lt 0)*(c1 ge 0)
    let clk4_at = t0 + (t1 - t0)*(-c0)/((c1 - c0)*clk4_up + 1 - clk4_up)
    let f0 = v(fb)[0,n-2] - level
    let f1 = v(fb)[1,n-1] - level
    let fb_up = (f0 lt 0)*(f1 ge 0)
    let fb_at = t0 + (t1 - t0)*(-f0)/((f1 - f0)*fb_up + 1 - fb_up)

    * window of one fb period from the first fb edge of either sense after the ring reached its swing,
    * which saves up to four clk4 periods of simulation on every code
    let g0 = -f0
    let g1 = -f1
    let fb_down = (g0 lt 0)*(g1 ge 0)
    let fb_down_at = t0 + (t1 - t0)*(-g0)/((g1 - g0)*fb_down + 1 - fb_down)
    let after_up = fb_up*(fb_at gt start)
    let after_down = fb_down*(fb_down_at gt start)
    let edges_fb = floor(mean(after_up + after_down)*(n-1) + 0.5)
    let counted = 0
    let hz = 0
    let edges_ring = 0
    let edges_clk4 = 0
    if edges_fb ge 3
      let first_up = vecmin(fb_at*after_up + (1 - after_up)*1)
      let first_down = vecmin(fb_down_at*after_down + (1 - after_down)*1)
      if first_up lt first_down
        let later = after_up*(fb_at gt first_up)
        let first = first_up
        let next = vecmin(fb_at*later + (1 - later)*1)
      else
        let later = after_down*(fb_down_at gt first_down)
        let first = first_down
        let next = vecmin(fb_down_at*later + (1 - later)*1)
      end
      * The clk4 and ring windows have the same length but start half a period after their last edge
      * before the fb edge. div8's delay can put a clk4 edge within a step of the fb edge, and the duty loop
      * is still moving the converter's delay, so an edge at a boundary would count either way. A pulse
      * lost in the converter then shows as a ninth ring edge, and a wrong division as seven or nine clk4 edges.
      let before = ring_up*(ring_at le first)
      let ring_start = vecmax(ring_at*before) + (next - first)/16
      let edges_ring = floor(mean(ring_up*(ring_at gt ring_start)*(ring_at le ring_start + next - first))*(n-1) + 0.5)
      let before = clk4_up*(clk4_at le first)
      let clk4_start = vecmax(clk4_at*before) + (next - first)/16
      let edges_clk4 = floor(mean(clk4_up*(clk4_at gt clk4_start)*(clk4_at le clk4_start + next - first))*(n-1) + 0.5)
      let hz = 8/(next - first)
      if edges_clk4 eq 8 and edges_ring eq 8
        let counted = 1
      end
    end
    let pending = 0
    if running and edges_fb lt 3 and attempt eq 0
      let stop = 2*stop
      let attempt = 1
      let pending = 1
    end
  end
  if running and hz gt 0
    let guess = hz
    let last_start = start
  end

  let ghz = hz/1e9
  let mv = swing*1000
  let ns = start*1e9
  let volts = v(vctrl)[0]
  if running
    if counted
      echo "code $&code at $&volts V: ring $&mv mV after $&ns ns, clk4 $&ghz GHz, $&edges_clk4 clk4 and $&edges_ring ring edges in one fb period, kick $&kick_mv mV, counted"
    else
      echo "code $&code at $&volts V: ring $&mv mV after $&ns ns, $&edges_clk4 clk4 and $&edges_ring ring edges in one fb period, kick $&kick_mv mV, miscounted"
    end
  else
    echo "code $&code at $&volts V: ring $&mv mV after $&ns ns, $&edges_clk4 clk4 and $&edges_ring ring edges in one fb period, kick $&kick_mv mV, ring not started"
  end

  if swing ge 0.25 and start gt 10e-9
    let late_starts = late_starts + 1
  end
  if running
    if run lt 32
      let codes_running = codes_running + 1
      let codes_counted = codes_counted + counted
    else
      let ends_running = ends_running + 1
      let ends_counted = ends_counted + counted
    end
  end
  if running and counted
    if hz lt free_min
      let free_min = hz
    end
    if hz gt free_max
      let free_max = hz
    end
  end
  let run = run + 1
end

let miscounted = codes_running - codes_counted + ends_running - ends_counted
let free_min_ghz = free_min/1e9
let free_max_ghz = free_max/1e9
if free_max eq 0
  let free_min_ghz = 0
end
echo "codes_running = $&codes_running"
echo "codes_counted = $&codes_counted"
echo "ends_running = $&ends_running"
echo "ends_counted = $&ends_counted"
echo "miscounted = $&miscounted"
echo "late_starts = $&late_starts"
echo "free_min_ghz = $&free_min_ghz"
echo "free_max_ghz = $&free_max_ghz"
.endc

.end
