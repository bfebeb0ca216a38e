div4 free-running count with the output's negative side missing

Vqp q_p 0 pulse(0 1.2 0.2n 20p 20p 313p 667p)
Rqp q_p 0 1k

.control
set num_threads=1
set numdgt=10
let settle = 3n
tran 10p 11n
.include benches/measure/div4_freerun.ngspice
echo "frequency = $&frequency"
.endc
.end
