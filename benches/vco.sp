Trock oscillator bench: band coverage and overlap over the control window

* oscillator, coil and the divide-by-4 that it drives
Xvco tank_p tank_n vctrl band2 band1 band0 en vdd 0 vco
Xcoil tank_p tank_n 0 coil
Xdiv4 tank_p tank_n vbiasp i_p i_n q_p q_n vdd 0 div4
Xctrl vctrl vdd 0 0 0 0 en ib ib_ota vbiasp vdd 0 div4_ctrl
Iib ib 0 10u
Iota ib_ota 0 20u
Cc2c_p q_p 0 15f
Cc2c_n q_n 0 15f
Cw_p tank_p 0 5f
Cw_n tank_n 0 5f

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* control voltage, with the filter's C2 at the port
Vctrl vctrl_source 0 {vdd/4}
Rctrl vctrl_source vctrl 1k
Cfilter vctrl 0 0.7p

* band code from logic drivers
Vband2 band2_source 0 0
Vband1 band1_source 0 0
Vband0 band0_source 0 0
Rband2 band2_source band2 1k
Rband1 band1_source band1 1k
Rband0 band0_source band0 1k

* released after the operating point, so the tank starts from a 50 mV kick
.ic v(tank_p)={vdd/2+0.025} v(tank_n)={vdd/2-0.025}
.csparam supply={vdd}
.options method=trap noinit

.control
let freq_low = vector(8)
let freq_high = vector(8)
let failures = 0

* each code at both ends of the window, since frequency is monotonic in vctrl
let code = 0
dowhile code < 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alter vband2 dc = bit2*supply
  alter vband1 dc = bit1*supply
  alter vband0 dc = bit0*supply
  let end = 0
  dowhile end < 2
    alter vctrl dc = supply*(0.25 + 0.5*end)
    tran 3p 3.2n 0 3p

    * eight periods after start-up, with sentinels that a failed measure leaves in place
    let vdiff = v(tank_p) - v(tank_n)
    let tcross_first = -1
    let tcross_last = -1
    let vdiff_peak = 0
    meas tran tcross_first when vdiff=0 rise=1 td=1.4n
    meas tran tcross_last when vdiff=0 rise=9 td=1.4n
    meas tran vdiff_peak max vdiff from=1.4n to=3.2n
    let ghz = 0
    if tcross_first > 0
      if tcross_last > tcross_first
        if vdiff_peak > 0.4
          let ghz = 8e-9/(tcross_last - tcross_first)
        end
      end
    end
    if ghz eq 0
      let failures = failures + 1
      echo code $&code at vctrl end $&end: no steady oscillation
    end
    if end eq 0
      let freq_low[code] = ghz
    else
      let freq_high[code] = ghz
    end
    destroy all
    let end = end + 1
  end
  let low = floor(freq_low[code]*1000 + 0.5)/1000
  let high = floor(freq_high[code]*1000 + 0.5)/1000
  echo band $&code: $&low to $&high GHz
  let code = code + 1
end

* overlap of adjacent bands over the smaller tuning span
let overlap_pct = 100
let code = 0
dowhile code < 7
  let upper = freq_high[code]
  if freq_high[code+1] < upper
    let upper = freq_high[code+1]
  end
  let lower = freq_low[code]
  if freq_low[code+1] > lower
    let lower = freq_low[code+1]
  end
  let span = freq_high[code] - freq_low[code]
  if freq_high[code+1] - freq_low[code+1] < span
    let span = freq_high[code+1] - freq_low[code+1]
  end
  let share = 100*(upper - lower)/span
  if share < overlap_pct
    let overlap_pct = share
  end
  let code = code + 1
end

if failures eq 0
  let fmin_ghz = vecmin(freq_low)
  let fmax_ghz = vecmax(freq_high)
  echo fmin_ghz = $&fmin_ghz
  echo fmax_ghz = $&fmax_ghz
  echo overlap_pct = $&overlap_pct
else
  echo figures withheld: $&failures runs did not oscillate
end
.endc
.end
