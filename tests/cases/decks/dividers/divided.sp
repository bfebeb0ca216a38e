div4 division check on a stand-in output, one period up to the late window and another after it

* The first source runs until the late window opens and the second from there, so the early and
* late windows see their own periods.
.param hz = 6.24g
.param early_ratio = 4
.param late_ratio = 4
.param start = 0.1n
.param late_start = {3n + 18/hz + 20p}
.param late_pulses = 1000
Vearly q_p middle pulse(0 1.2 {start} 10p 10p {early_ratio/hz/2 - 10p} {early_ratio/hz} {floor((late_start - start)/(early_ratio/hz))})
Vlate middle 0 pulse(0 1.2 {late_start} 10p 10p {late_ratio/hz/2 - 10p} {late_ratio/hz} {late_pulses})
Vqn q_n 0 0.6
Rqp q_p 0 1k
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
echo "early_rises = $&early_rises"
echo "late_rises = $&late_rises"
.endc
.end
