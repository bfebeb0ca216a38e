* Bridges shared by the behavioural blocks
.model behav_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model behav_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model behav_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model behav_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model behav_delay d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model behav_one d_pullup
.model behav_zero d_pulldown
