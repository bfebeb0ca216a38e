c2c measurements on a stand-in clk4 and divider outputs
* parameters from the test: fin, settle, lag (clk4 rising edge after settle, modulo a period),
* delay (q_p rising through q_n to clk4 rising), duty, early_duty (before 60 ns), clock_high

* 1 mA inside the supply window, 5 mA outside it
Vdd_c2c vdd_c2c 0 {vdd}
Iload vdd_c2c 0 pwl(0 5m {settle-10p} 5m {settle} 1m {settle+40/fin} 1m {settle+40/fin+10p} 5m)

* crossings of vdd/2 at settle + lag + k per
.param edge=20p per={4/fin}
.param first={settle+lag-floor((settle+lag)/per)*per+per}
.param first_q={settle+lag-delay-floor((settle+lag-delay)/per)*per+per}
Vlate late 0 pulse(0 {clock_high} {first-edge/2} {edge} {edge} {duty*per-edge} {per})
Vearly early 0 pulse(0 {clock_high} {first-edge/2} {edge} {edge} {early_duty*per-edge} {per})
Bclk clk4 0 V = time < 60n ? v(early) : v(late)

* q_p above q_n for the first half period after first_q
Vq_p q_p 0 pulse(0.3 0.9 {first_q-edge/2} {edge} {edge} {per/2-edge} {per})
Vq_n q_n 0 pulse(0.9 0.3 {first_q-edge/2} {edge} {edge} {per/2-edge} {per})

.tran 2p {settle+44/fin}
.include @measure@/c2c.ngspice
.end
