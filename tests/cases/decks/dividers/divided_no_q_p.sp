div4 division check with the output's positive side missing

.param hz = 6.24g
Vqn q_n 0 pulse(0 1.2 0.1n 10p 10p {2/hz - 10p} {4/hz})
Rqn q_n 0 1k

.csparam input_hz = {hz}
.control
set num_threads=1
set numdgt=10
let settle = 3n
let cycles = 4
let hz = input_hz
let tstep = 1/(50*hz)
let window = (cycles + 0.5)*4/hz
let stop = settle + 2*window + 4/hz
tran $&tstep $&stop
.include benches/measure/div4_divided.ngspice
echo "divided = $&divided"
.endc
.end
