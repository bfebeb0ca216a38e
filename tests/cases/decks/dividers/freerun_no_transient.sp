div4 free-running count after an operating point alone, so there is no time vector

Vqp q_p 0 pulse(0 1.2 0.2n 20p 20p 313p 667p)
Vqn q_n 0 0.6
Rqp q_p 0 1k
Rqn q_n 0 1k

.control
set num_threads=1
set numdgt=10
let settle = 3n
op
.include benches/measure/div4_freerun.ngspice
echo "frequency = $&frequency"
.endc
.end
