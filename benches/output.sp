output gate through every mode change, a reset and reference losses
.param tc={1/1.59e9} tr={1/195e6}
.param c0=1n r0=1.3n
.param cycle={45.875*tc}
.param s0={c0+4*tc+100p} s8={c0+371*tc+100p}
.param rl={r0+47*tr}
.param rs={rl+23*tr}

Vdd vdd 0 {vdd}

* free-running clk4 at 1.59 GHz, rising through vdd/2 at c0 + k*tc
Vclk clk_free 0 pulse(0 {vdd} {c0-25p} 50p 50p {tc/2-50p} {tc})

* The oscillator and divider run while the logic asks for them or while the gate's pll_on is
* high, so clk4 stops only after the gate has closed.
Bclk clk_gated 0 V = v(clk_free)*0.5*(1+tanh(40*(max(v(clk_req), v(pll_on))-{vdd/2})))
Rclk clk_gated clk4 100

* reference at 195 MHz, rising through vdd/2 at r0 + m*tr
* hold_high and hold_low stop it, each window opening and closing where the free-running
* reference already sits at that level
Vref ref_free 0 pulse(0 {vdd} {r0-50p} 100p 100p {tr/2-100p} {tr})
Bref ref_src 0 V = v(hold_high) > 0.5 ? {vdd} : (v(hold_low) > 0.5 ? 0 : v(ref_free))
Rref ref_src ref 100

* mode changes
* Eight rounds of 00 to 01 to 10 to 01 to 00 to 10 to 00, with every select edge 100 ps after
* a clk4 rising edge in round 0. A round lasts 45.875 clk4 periods, so each round meets clk4
* an eighth of a period earlier and the reference five eighths of a period later.
Vsel_pll_a sel_pll sel_pll_b pulse(0 {vdd} {s0-25p} 50p 50p {3*tc-50p} {cycle} 8)
Vsel_pll_b sel_pll_b sel_pll_c pulse(0 {vdd} {s0+14*tc-25p} 50p 50p {11*tc-50p} {cycle} 8)
Vsel_ref_a sel_ref sel_ref_b pulse(0 {vdd} {s0+3*tc-25p} 50p 50p {11*tc-50p} {cycle} 8)
Vsel_ref_b sel_ref_b sel_ref_c pulse(0 {vdd} {s0+27*tc-25p} 50p 50p {9*tc-50p} {cycle} 8)
Vreq_a clk_req clk_req_b pulse(0 {vdd} {s0-1n-25p} 50p 50p {1n+3*tc-50p} {cycle} 8)
Vreq_b clk_req_b clk_req_c pulse(0 {vdd} {s0+14*tc-1n-25p} 50p 50p {1n+11*tc-50p} {cycle} 8)

* reset 100 ps into a clk4 high phase, from locked output
* Reset clears sel_pll and the request for clk4 together.
Vsel_pll_c sel_pll_c sel_pll_d pwl(0 0 {s8+2*tc-25p} 0 {s8+2*tc+25p} {vdd} {s8+6*tc-25p} {vdd} {s8+6*tc+25p} 0)
Vreq_c clk_req_c clk_req_d pwl(0 0 {s8+2*tc-1n-25p} 0 {s8+2*tc-1n+25p} {vdd} {s8+6*tc-25p} {vdd} {s8+6*tc+25p} 0)

* reference losses
* Bypass from rl + tr/4. The reference stops high after its edge at rl + 2 tr, bypass is
* switched off while it is stopped, and ref_loss rises 4 periods after that last edge. The
* reference falls again at rl + 7.5 tr, the flag clears 1.5 periods later and bypass is
* selected again. The reference then stops low after its falling edge at rl + 11.5 tr, ref_loss
* rises 3.8 periods later, the mode changes to locked output with the flag up, the reference
* returns at rl + 17 tr, the flag clears at rl + 19 tr and the gate goes back to bypass.
Vsel_ref_c sel_ref_c 0 pwl(0 0
+ {rl+0.25*tr-25p} 0 {rl+0.25*tr+25p} {vdd} {rl+3.3*tr-25p} {vdd} {rl+3.3*tr+25p} 0
+ {rl+9.25*tr-25p} 0 {rl+9.25*tr+25p} {vdd} {rl+15.8*tr-25p} {vdd} {rl+15.8*tr+25p} 0
+ {rl+19.6*tr-25p} 0 {rl+19.6*tr+25p} {vdd})
Vsel_pll_d sel_pll_d 0 pwl(0 0 {rl+15.8*tr-25p} 0 {rl+15.8*tr+25p} {vdd} {rl+19.6*tr-25p} {vdd} {rl+19.6*tr+25p} 0)
Vreq_d clk_req_d 0 pwl(0 0 {rl+15.6*tr-25p} 0 {rl+15.6*tr+25p} {vdd} {rl+19.6*tr-25p} {vdd} {rl+19.6*tr+25p} 0)
Vhold_high hold_high 0 pwl(0 0 {rl+2*tr+1n} 0 {rl+2*tr+1.05n} 1 {rl+7*tr+1n} 1 {rl+7*tr+1.05n} 0)
Vhold_low_a hold_low hold_low_b pwl(0 0 {rl+11.5*tr+1n} 0 {rl+11.5*tr+1.05n} 1 {rl+17*tr-1.05n} 1 {rl+17*tr-1n} 0)

* restart swept across the rise of ref_loss, in bypass
* Case i restarts the reference at rs + 3i tr after one missing edge. The flag rises from
* 1 ns before to 1 ns after that edge, in 50 ps steps over the first 0.4 ns after it, where a
* clear that came too early would cut the restart pulse short. It falls a period after the edge.
Vhold_low_b hold_low_b 0 pulse(0 1 {rs-1.5*tr+1n} 50p 50p {1.5*tr-2.05n} {3*tr} 15)
Vloss ref_loss 0 pwl(0 0
+ {rl+6*tr+0.3n} 0 {rl+6*tr+0.35n} {vdd} {rl+9*tr+0.4n} {vdd} {rl+9*tr+0.45n} 0
+ {rl+15.3*tr} 0 {rl+15.3*tr+50p} {vdd} {rl+19*tr+0.2n} {vdd} {rl+19*tr+0.25n} 0
+ {rs-1n-25p} 0 {rs-1n+25p} {vdd} {rs+1*tr+0.2n} {vdd} {rs+1*tr+0.25n} 0
+ {rs+3*tr-0.5n-25p} 0 {rs+3*tr-0.5n+25p} {vdd} {rs+4*tr+0.2n} {vdd} {rs+4*tr+0.25n} 0
+ {rs+6*tr-0.25n-25p} 0 {rs+6*tr-0.25n+25p} {vdd} {rs+7*tr+0.2n} {vdd} {rs+7*tr+0.25n} 0
+ {rs+9*tr-0.1n-25p} 0 {rs+9*tr-0.1n+25p} {vdd} {rs+10*tr+0.2n} {vdd} {rs+10*tr+0.25n} 0
+ {rs+12*tr-25p} 0 {rs+12*tr+25p} {vdd} {rs+13*tr+0.2n} {vdd} {rs+13*tr+0.25n} 0
+ {rs+15*tr+0.05n-25p} 0 {rs+15*tr+0.05n+25p} {vdd} {rs+16*tr+0.2n} {vdd} {rs+16*tr+0.25n} 0
+ {rs+18*tr+0.1n-25p} 0 {rs+18*tr+0.1n+25p} {vdd} {rs+19*tr+0.2n} {vdd} {rs+19*tr+0.25n} 0
+ {rs+21*tr+0.15n-25p} 0 {rs+21*tr+0.15n+25p} {vdd} {rs+22*tr+0.2n} {vdd} {rs+22*tr+0.25n} 0
+ {rs+24*tr+0.2n-25p} 0 {rs+24*tr+0.2n+25p} {vdd} {rs+25*tr+0.2n} {vdd} {rs+25*tr+0.25n} 0
+ {rs+27*tr+0.25n-25p} 0 {rs+27*tr+0.25n+25p} {vdd} {rs+28*tr+0.2n} {vdd} {rs+28*tr+0.25n} 0
+ {rs+30*tr+0.3n-25p} 0 {rs+30*tr+0.3n+25p} {vdd} {rs+31*tr+0.2n} {vdd} {rs+31*tr+0.25n} 0
+ {rs+33*tr+0.35n-25p} 0 {rs+33*tr+0.35n+25p} {vdd} {rs+34*tr+0.2n} {vdd} {rs+34*tr+0.25n} 0
+ {rs+36*tr+0.4n-25p} 0 {rs+36*tr+0.4n+25p} {vdd} {rs+37*tr+0.2n} {vdd} {rs+37*tr+0.25n} 0
+ {rs+39*tr+0.6n-25p} 0 {rs+39*tr+0.6n+25p} {vdd} {rs+40*tr+0.2n} {vdd} {rs+40*tr+0.25n} 0
+ {rs+42*tr+1n-25p} 0 {rs+42*tr+1n+25p} {vdd} {rs+43*tr+0.2n} {vdd} {rs+43*tr+0.25n} 0)

Xdut clk4 ref sel_pll sel_ref ref_loss out_p out_n pll_on ref_on vdd 0 outgate

* output pads and logic inputs
Cout_p out_p 0 50f
Cout_n out_n 0 50f
Cpll_on pll_on 0 10f
Cref_on ref_on 0 10f

* The 10 Gohm shunts let gmin stepping finish on the floating TSPC nodes.
.options method=trap rshunt=1e10

* A 25 ps step limit moves the shortest pulse by 0.4 ps against 12 ps at tt and saves a third of
* the run.
.control
tran 10p 586n 0 25p
.include measure/output.ngspice
quit
.endc
.end
