* CONTROLLER
* inputs[15:0] and outputs[27:0] of controller_cosim, most significant bit first. The deck
* drives the host pins and dec, reads the outputs on the nodes named after the ports, and
* includes one of the controller model files for controller_model.
acontrol [clk_d rst_n_d mode_d range_a_d range_b_d update_d cal_start_d comp_d
+ din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+ [strobe_d busy_d cal_done_d cal_err_d mode_q_d range_a_q_d range_b_q_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ cal_code7_d cal_code6_d cal_code5_d cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d]
+ controller_model

* BRIDGES
* One threshold, so that a slow edge never passes through x, which Verilog would count as a
* second clock edge.
ain [rst_n mode range_a range_b update cal_start dec
+ din7 din6 din5 din4 din3 din2 din1 din0]
+ [rst_n_d mode_d range_a_d range_b_d update_d cal_start_d comp_d
+ din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
aout [strobe_d busy_d cal_done_d cal_err_d mode_q_d range_a_q_d range_b_q_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ cal_code7_d cal_code6_d cal_code5_d cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d]
+ [strobe busy cal_done cal_err mode_q range_a_q range_b_q trim4 trim3 trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ cal_code7 cal_code6 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* CLOCK
* 4 MHz, rising 5 ns after each multiple of 250 ns and high for 125 ns. It starts high and
* first falls at 130 ns, during reset. The clock reaches only the controller, so it is a logic
* clock. An analog pulse put four breakpoints in every period, and the small time steps after
* them took half the time of a calibration run.
* The controller's outputs follow a clock edge by 60 ns, d_cosim's delay in the model files,
* which is longer than any bench's largest time step. With the default 1 ns, d_cosim cut back
* each time step that had passed a clock edge with an output change, and Icarus reported every
* such cut as a time reversal error.
vclock_control clock_control 0 0
aclock clock_control clk_d clock_4mhz
.model clock_4mhz d_osc(cntl_array=[0 1] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=172.8)
