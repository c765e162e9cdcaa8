* test_sar in icarus
* Bridges and d_cosim default to 1 ns of delay, so each one is given its own. ngspice
* lower-cases the strings of a model card, so sim_args names a copy of the build in the
* run folder, relative to it, and never a path that can hold capitals.
alogic_in [clk rst_src mode1_src mode0_src start_src cal_src decision_buf]
+ [d_clk d_rst d_mode1 d_mode0 d_start d_cal d_decision] to_logic
.model to_logic adc_bridge in_low=${half} in_high=${half} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst d_mode1 d_mode0 d_start d_cal d_decision]
+ [d_trial7 d_trial6 d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0 d_convert d_clk_cmp d_observe
+ d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_busy d_done
+ d_ones5 d_ones4 d_ones3 d_ones2 d_ones1 d_ones0 d_clipped] test_sar
.model test_sar d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=10p

* logic outputs, 0 to vdd
alogic_out [d_trial7 d_trial6 d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0 d_convert d_clk_cmp d_observe]
+ [s_trial7 s_trial6 s_trial5 s_trial4 s_trial3 s_trial2 s_trial1 s_trial0 s_convert s_clk_cmp s_observe] from_logic
.model from_logic dac_bridge out_low=0 out_high=${vdd} t_rise=50p t_fall=50p

* status read by the bench, 0 or 1 V
astatus [d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_busy d_done
+ d_ones5 d_ones4 d_ones3 d_ones2 d_ones1 d_ones0 d_clipped]
+ [result7 result6 result5 result4 result3 result2 result1 result0 busy done
+ ones5 ones4 ones3 ones2 ones1 ones0 clipped] status
.model status dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
