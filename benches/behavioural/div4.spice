* Behavioural divide-by-4: Johnson counter of two flops on the differential clock
.subckt div4_behav clk_p clk_n vbiasp i_p i_n q_p q_n vdd vss
Bclk clk vss V = v(vdd)/2 + 5*(v(clk_p) - v(clk_n))
Aclk [clk] [clk_d] behav_adc
Ai q_nd clk_d null null i_d i_nd behav_dff
Aq i_d clk_d null null q_d q_nd behav_dff
Aout [i_d i_nd q_d q_nd] [i_p i_n q_p q_n] behav_dac
.ends div4_behav
