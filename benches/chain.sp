chain: calibration count path from the free-running divide-by-4 to fb at every Ibias code, and the DAC's span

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
Xvco tank_p tank_n vctrl off off off off off vdd 0 vco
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

* Every vector the loop keeps is made here, before the first simulation, so it lives in the constant
* plot. Crossings are found by vector arithmetic, since meas prints its results in the form of a figure.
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
.include measure/chain_setup.ngspice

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
.include measure/chain_run.ngspice

.include measure/chain_tally.ngspice
  let run = run + 1
end

.include measure/chain_span.ngspice
.include measure/chain_figures.ngspice
.endc

.end
