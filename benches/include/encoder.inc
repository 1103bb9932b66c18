* encoder compiled by verilator
* every bridge and the cosimulation get an explicit delay because xspice defaults to 1 ns
vreset rst_n 0 pwl(0 0 32n 0 32.1n {vdd})
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
.model encoder d_cosim simulation="$ROOT/build/lace_encoder_cosim.so" delay=10p
abridge_in [clk rst_n t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [clk_d rst_n_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] to_digital
aencoder [clk_d rst_n_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [code3_d code2_d code1_d code0_d] encoder
abridge_out [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] to_analog
