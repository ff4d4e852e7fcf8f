* lawmix_cal in co-simulation: logic-level bridges around the Icarus build of rtl/lawmix_cal.sv

.subckt lawmix_cal_cosim vdd vss clk rst_n cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on cal_done cal_error

* inputs, read against vss at half the supply
Ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [clk_d rst_n_d cmp_d] lawmix_cal_in
.model lawmix_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Icarus sees the module's inputs and outputs in declaration order, buses MSB first
Alogic [clk_d rst_n_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ chop_d step_on_d cal_done_d cal_error_d] lawmix_cal_logic
.model lawmix_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lawmix_cal.vvp"] delay=100p

* outputs at logic levels, 0.1 ns edges
Aout [code4_d code3_d code2_d code1_d code0_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ chop_d step_on_d cal_done_d cal_error_d]
+ [code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 chop step_on cal_done cal_error]
+ lawmix_cal_out
.model lawmix_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.1n t_fall=0.1n

.ends lawmix_cal_cosim
