outgate check
.param tc={1/1.59e9} tr={1/195e6}
Vdd vdd 0 {vdd}

* clk4 at 1.59 GHz through 100 ohm, rising edges at 0.2n + k*tc
Vclk clksrc 0 pulse(0 {vdd} 0.2n 50p 50p {tc/2-50p} {tc})
Rclk clksrc clk4 100

* reference at 195 MHz through 100 ohm, rising edges at 0.5n + m*tr
* held high from edge 14 to edge 19, and held low from edge 25 until it restarts at edge 29
Vraw raw 0 pulse(0 {vdd} 0.5n 100p 100p {tr/2-100p} {tr})
Bref refsrc 0 V = (time > 0.5n+14*tr+1n && time < 0.5n+19*tr+1n) ? {vdd} : ((time > 0.5n+25*tr-1n && time < 0.5n+29*tr-1n) ? 0 : v(raw))
Rref refsrc ref 100

* mode changes, each 100 ps into a high phase of the clock that stops, in this order:
* off to pll, pll to off, off to ref, ref to pll, pll to ref, and ref to off at the end
Vsel_pll sel_pll 0 pwl(0 0
+ {0.2n+16*tc+125p} 0 {0.2n+16*tc+175p} {vdd}
+ {0.2n+32*tc+125p} {vdd} {0.2n+32*tc+175p} 0
+ {0.5n+9*tr+150p} 0 {0.5n+9*tr+200p} {vdd}
+ {0.2n+83*tc+125p} {vdd} {0.2n+83*tc+175p} 0)
Vsel_ref sel_ref 0 pwl(0 0
+ {0.5n+6*tr+150p} 0 {0.5n+6*tr+200p} {vdd}
+ {0.5n+9*tr+150p} {vdd} {0.5n+9*tr+200p} 0
+ {0.2n+83*tc+125p} 0 {0.2n+83*tc+175p} {vdd}
+ {0.5n+34*tr+150p} {vdd} {0.5n+34*tr+200p} 0)

* reference loss in bypass, once with the reference held high
* and once 0.1 ns after the restart edge crosses vdd/2
Vloss ref_loss 0 pwl(0 0
+ {0.5n+18*tr+1n} 0 {0.5n+18*tr+1.05n} {vdd}
+ {0.5n+22*tr+2n} {vdd} {0.5n+22*tr+2.05n} 0
+ {0.5n+29*tr+150p} 0 {0.5n+29*tr+200p} {vdd}
+ {0.5n+32*tr+2n} {vdd} {0.5n+32*tr+2.05n} 0)

Xdut clk4 ref sel_pll sel_ref ref_loss out_p out_n pll_on ref_on vdd 0 outgate

* output pads and logic inputs
Cout_p out_p 0 50f
Cout_n out_n 0 50f
Cpll_on pll_on 0 10f
Cref_on ref_on 0 10f

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes.
.options method=trap rshunt=1e10

* out_n against out_p in pll mode
.meas tran skew trig v(out_p) val={vdd/2} rise=5 targ v(out_n) val={vdd/2} fall=5
.meas tran skew_ps param='skew*1e12'

* clear delay with the reference held high
.meas tran clear trig v(ref_loss) val={vdd/2} rise=1 targ v(out_p) val={vdd/2} fall=1 td={0.5n+18*tr+1n}
.meas tran loss_clear_ps param='clear*1e12'

* pulse that began 0.1 ns before ref_loss
.meas tran restart trig v(out_p) val={vdd/2} rise=1 td={0.5n+29*tr-0.5n} targ v(out_p) val={vdd/2} fall=1 td={0.5n+29*tr-0.5n}
.meas tran restart_pulse_ps param='restart*1e12'

* supply in pll mode
.meas tran supply avg i(Vdd) from={0.2n+18*tc} to={0.2n+32*tc}
.meas tran power_uw param='-supply*vdd*1e6'

* shortest high or low time of out_p over the whole run
.control
tran 12p 185n
let half = v(vdd)[0]/2
let y = v(out_p) - half
let n = length(y)
let i = 1
let last = -1
let shortest = 1
let edges = 0
let runts = 0
let settled = 0
let excursion = 0
while i < n
  * runts: a swing that leaves a rail by a tenth of vdd and returns without reaching the other
  let level = v(out_p)[i]/v(vdd)[0]
  if settled eq 0
    if level > 0.1
      let excursion = 1
    end
    if level > 0.9
      let settled = 1
      let excursion = 0
    end
    if level < 0.1
      if excursion eq 1
        let runts = runts + 1
        let where = time[i]
      end
      let excursion = 0
    end
  else
    if level < 0.9
      let excursion = 1
    end
    if level < 0.1
      let settled = 0
      let excursion = 0
    end
    if level > 0.9
      if excursion eq 1
        let runts = runts + 1
        let where = time[i]
      end
      let excursion = 0
    end
  end
  if y[i-1]*y[i] < 0
    let cross = time[i-1] - y[i-1]*(time[i]-time[i-1])/(y[i]-y[i-1])
    if last > 0
      if cross - last < shortest
        let shortest = cross - last
        let where = cross
      end
    end
    let last = cross
    let edges = edges + 1
  end
  let i = i + 1
end
* a runt is a pulse too short to reach the other rail, so it counts as zero width
if runts > 0
  let shortest = 0
end
let min_pulse_ps = shortest*1e12
let min_pulse_at_ns = where*1e9
echo "min_pulse_ps = $&min_pulse_ps"
echo "min_pulse_at_ns = $&min_pulse_at_ns"
echo "out_edges = $&edges"
echo "out_runts = $&runts"
quit
.endc
.end
