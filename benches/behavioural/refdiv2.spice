* Behavioural reference buffer and divide-by-2
.subckt refdiv2_behav ref_in ref_buf clk_half vdd vss
Aref [ref_in] [ref_d] behav_adc
Ahalf ref_d half_d half_div
.model half_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [ref_d half_d] [ref_buf clk_half] behav_dac
.ends refdiv2_behav
