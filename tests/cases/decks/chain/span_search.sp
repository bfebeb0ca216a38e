chain span by search on a stand-in chain
* The ring runs at low_hz plus step_hz a code, the same at every temperature, and own (C) is the
* corner's temperature, so that the other extremes are searched.
* values from the test: low_hz, step_hz, own
.temp @own@
.param b4=0 b3=0 b2=0 b1=0 b0=0 vc=0.5
.param hz={@low_hz@ + @step_hz@*(16*b4 + 8*b3 + 4*b2 + 2*b1 + b0)}

Vdd vdd 0 {vdd}
Vvctrl vctrl 0 {vdd*vc}
Vqp q_p 0 sin(0.9 0.075 {hz} 1n)
Vqn q_n 0 sin(0.9 -0.075 {hz} 1n)
Vclk4 clk4 0 pulse(0 {vdd} 0.3n 20p 20p {0.5/hz - 20p} {1/hz})
Vfb fb 0 pulse(0 {vdd} 0.4n 20p 20p {4/hz - 20p} {8/hz})

.control
.include @measure@/chain_setup.ngspice
let run = 40
let guess = 0.75e9
let last_start = 2e-9
* the corner's own table is the same line
let code = 0
while code lt 32
  let mid_hz[code] = @low_hz@ + @step_hz@*code
  let code = code + 1
end
.include @measure@/chain_span.ngspice
quit
.endc
.end
