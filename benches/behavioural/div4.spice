* Behavioural divide-by-4: quadrature outputs from the oscillator stand-in's phase, delayed by the divider's own delay
* The diode and decoupling of the divider's load bias stay, as in analog/div4.spice, so that the
* control unit drives its real load.
.subckt div4_behav clk_p clk_n vbiasp i_p i_n q_p q_n vdd vss
XMD vbiasp vbiasp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
XCD vbiasp vdd cap_cmim w=20u l=20u
Bq q vss V = tanh(8*sin(pi/2*(v(osc_cycles) - div4_delay_s*v(osc_hz))))
Bi i vss V = -tanh(8*cos(pi/2*(v(osc_cycles) - div4_delay_s*v(osc_hz))))
Bq_p q_p vss V = v(vdd)/2 + 0.2*v(q)
Bq_n q_n vss V = v(vdd)/2 - 0.2*v(q)
Bi_p i_p vss V = v(vdd)/2 + 0.2*v(i)
Bi_n i_n vss V = v(vdd)/2 - 0.2*v(i)
.ends div4_behav
