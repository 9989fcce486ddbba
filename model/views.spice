* Views of the loop model: the .model cards, filled from the .param values that the bench fits at its corner.

.model osc_view oscillator v0={osc_v0} step={tstep}
+ f0_0={osc_f0_0} k1_0={osc_k1_0} k2_0={osc_k2_0} k3_0={osc_k3_0} f0_1={osc_f0_1} k1_1={osc_k1_1} k2_1={osc_k2_1}
+ k3_1={osc_k3_1} f0_2={osc_f0_2} k1_2={osc_k1_2} k2_2={osc_k2_2} k3_2={osc_k3_2} f0_3={osc_f0_3} k1_3={osc_k1_3}
+ k2_3={osc_k2_3} k3_3={osc_k3_3} f0_4={osc_f0_4} k1_4={osc_k1_4} k2_4={osc_k2_4} k3_4={osc_k3_4} f0_5={osc_f0_5}
+ k1_5={osc_k1_5} k2_5={osc_k2_5} k3_5={osc_k3_5} f0_6={osc_f0_6} k1_6={osc_k1_6} k2_6={osc_k2_6} k3_6={osc_k3_6}
+ f0_7={osc_f0_7} k1_7={osc_k1_7} k2_7={osc_k2_7} k3_7={osc_k3_7}
.model osc_edge adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model logic_level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model level_out dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
.model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model ratio_out dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
.model bias_start d_buffer(rise_delay={bias_delay} fall_delay=1e-9)
.model release_view d_buffer(rise_delay={release_delay} fall_delay=1e-12)
.model pfd_release_view d_buffer(rise_delay={period/2} fall_delay=1e-12)
.model divider_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divider_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model divider_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model divider_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model divider_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model refdiv_view d_tff(clk_delay=50e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model fb_edge dac_bridge(out_low=0 out_high={vdd} t_rise={fb_rise} t_fall={fb_rise})
.model detector_ref adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={ref_in_delay} fall_delay=1e-12)
.model detector_fb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={fb_in_delay} fall_delay=1e-12)
.model detector_one d_pullup
.model detector_zero d_pulldown
.model detector_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model detector_and d_and(rise_delay={reset_pulse} fall_delay=1e-12)
.model detector_and_fast d_and(rise_delay=1e-12 fall_delay=1e-12)
.model detector_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model detector_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model window_delay d_buffer(rise_delay={window} fall_delay=1e-12)
.model window_clear d_buffer(rise_delay=50e-12 fall_delay=1e-12)
.model pump_gate dac_bridge(out_low=0 out_high=1 t_rise={pump_edge} t_fall={pump_edge})
.model mid_delay d_buffer(rise_delay={mid_reach} fall_delay=1e-12)
* the mid gate's edges are 5 ps, since with 1 ps edges a view sweep at a quarter of the loop's step stopped on a
* time step too small
.model mid_gate dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)
