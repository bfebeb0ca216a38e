* Behavioural divide-by-8 with the divide-by-4 tap
.subckt div8_behav clk4 en fb fb2 vdd vss
Ain [clk4] [clk_d] behav_adc
Afb2 clk_d fb2_d by4
Afb clk_d fb_d by8
.model by4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [fb_d fb2_d] [fb fb2] behav_dac
.ends div8_behav
