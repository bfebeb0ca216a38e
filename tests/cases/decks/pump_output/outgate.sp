outgate measurements on stand-in outputs, reference loss and supply
* parameters from the test: out_n_lag (out_p rise to out_n fall), clear_after (ref_loss rise to
* out_p fall), pulse_start and pulse_width (the pulse after the restart), loss_high

.param tc={1/1.59e9} tr={1/195e6} edge=20p

* 500 uA inside the supply window, 2 mA outside it
Vdd vdd 0 {vdd}
Iload vdd 0 pwl(0 2m 11.4n 2m 11.41n 500u 20.4n 500u 20.41n 2m)

* out_p is the sum of 20 clock cycles from 1 ns, a high from 60 ns until the clear, and the restart pulse
Vclock out_p hold pulse(0 {vdd} {1n-edge/2} {edge} {edge} {tc/2-edge} {tc} 20)
Vhold hold restarted pwl(0 0 {60n-edge/2} 0 {60n+edge/2} {vdd} {loss+clear_after-edge/2} {vdd} {loss+clear_after+edge/2} 0)
Vrestart restarted 0 pwl(0 0 {pulse_start-edge/2} 0 {pulse_start+edge/2} {vdd} {pulse_start+pulse_width-edge/2} {vdd} {pulse_start+pulse_width+edge/2} 0)
Vout_n out_n 0 pulse({vdd} 0 {1n+out_n_lag-edge/2} {edge} {edge} {tc/2-edge} {tc} 20)

* ref_loss rises 0.1 ns after the measurement's start
.param loss={0.5n+18*tr+1.1n}
Vloss ref_loss 0 pwl(0 0 {loss-edge/2} 0 {loss+edge/2} {loss_high})

.tran 5p 155n
.include @measure@/outgate.ngspice
.end
