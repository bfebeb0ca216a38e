* Behavioural output gate: plain selection, no retiming
.subckt outgate_behav clk4 ref sel_pll sel_ref ref_loss out_p out_n pll_on ref_on vdd vss
Bpll pll_on vss V = v(sel_pll)
Bref ref_on vss V = (v(sel_ref) > vdd/2) && (v(ref_loss) < vdd/2) ? v(vdd) : 0
Bout out_p vss V = (v(pll_on) > vdd/2 ? v(clk4) : 0) + (v(ref_on) > vdd/2 ? v(ref) : 0)
Boutb out_n vss V = v(vdd) - v(out_p)
.ends outgate_behav
