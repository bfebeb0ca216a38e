div4 free-running count on a stand-in output of known frequency

.param freq = 1.5g
.param duty = 0.5
.param start = 0.2n
.param pulses = 1000
Vqp q_p 0 pulse(0 1.2 {start} 20p 20p {duty/freq - 20p} {1/freq} {pulses})
Vqn q_n 0 0.6
Rqp q_p 0 1k
Rqn q_n 0 1k

.control
set num_threads=1
set numdgt=10
let settle = 3n
tran 10p 11n
.include benches/measure/div4_freerun.ngspice
echo "frequency = $&frequency"
echo "rises = $&rises"
.endc
.end
