* Elvaquad controller for d_cosim

.subckt controller_cosim clk rst_n cmp_out soc s t eoc bit0 bit1 bit2 bit3 bit4 bit5
+ bit6 pos0 pos1 pos2 pos3 pos4 pos5 pos6 neg0 neg1 neg2 neg3 neg4 neg5 neg6 cal0 cal1 cal2
+ cal3 cal4 cal5 cal6 trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1
+ trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3 kd0
+ kd1 kd2 kb0 kb1 kb2 rst1 rst2 cal_pol hold_i smp az cmp_clk cmp_en sample_valid
+ cal_done offset1_0 offset1_1 offset1_2 offset1_3 offset1_4 offset1_5 offset2_0 offset2_1
+ offset2_2 offset2_3 offset2_4 offset2_5 offset1_pos offset1_neg offset2_pos offset2_neg vdd vss

* Input bridges at half supply
ain [clk rst_n cmp_out] [clk_d rst_n_d cmp_out_d] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Controller in Icarus
* Buses of the Verilog top enter d_cosim MSB first, so each bus is listed from its top bit.
* Build the image with make cosim first. ngspice only warns when the image is missing, and
* every output then stays low.
acontroller [clk_d rst_n_d cmp_out_d] [ soc_d s_d t_d eoc_d bit6_d bit5_d bit4_d bit3_d
+ bit2_d bit1_d bit0_d pos6_d pos5_d pos4_d pos3_d pos2_d pos1_d pos0_d neg6_d neg5_d
+ neg4_d neg3_d neg2_d neg1_d neg0_d cal6_d cal5_d cal4_d cal3_d cal2_d cal1_d cal0_d trim6_3_d
+ trim6_2_d trim6_1_d trim6_0_d trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_3_d
+ trim4_2_d trim4_1_d trim4_0_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_3_d
+ trim2_2_d trim2_1_d trim2_0_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trim0_3_d
+ trim0_2_d trim0_1_d trim0_0_d kd2_d kd1_d kd0_d kb2_d kb1_d kb0_d rst1_d rst2_d
+ cal_pol_d hold_i_d smp_d az_d cmp_clk_d cmp_en_d sample_valid_d cal_done_d offset2_5_d
+ offset2_4_d offset2_3_d offset2_2_d offset2_1_d offset2_0_d offset1_5_d offset1_4_d
+ offset1_3_d offset1_2_d offset1_1_d offset1_0_d offset2_pos_d offset1_pos_d offset2_neg_d
+ offset1_neg_d ] controller_logic
.model controller_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/step_logic.vvp"]
+ delay=10p)

* Output bridges to the supply
aout [ soc_d s_d t_d eoc_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d pos6_d
+ pos5_d pos4_d pos3_d pos2_d pos1_d pos0_d neg6_d neg5_d neg4_d neg3_d neg2_d neg1_d
+ neg0_d cal6_d cal5_d cal4_d cal3_d cal2_d cal1_d cal0_d trim6_3_d trim6_2_d trim6_1_d
+ trim6_0_d trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_3_d trim4_2_d trim4_1_d
+ trim4_0_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_3_d trim2_2_d trim2_1_d
+ trim2_0_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trim0_3_d trim0_2_d trim0_1_d
+ trim0_0_d kd2_d kd1_d kd0_d kb2_d kb1_d kb0_d rst1_d rst2_d cal_pol_d hold_i_d smp_d
+ az_d cmp_clk_d cmp_en_d sample_valid_d cal_done_d offset2_5_d offset2_4_d offset2_3_d
+ offset2_2_d offset2_1_d offset2_0_d offset1_5_d offset1_4_d offset1_3_d offset1_2_d
+ offset1_1_d offset1_0_d offset2_pos_d offset1_pos_d offset2_neg_d offset1_neg_d ]
+ [ soc s t eoc bit6 bit5 bit4 bit3
+ bit2 bit1 bit0 pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ cal6 cal5 cal4 cal3 cal2 cal1 cal0 trim6_3 trim6_2 trim6_1 trim6_0 trim5_3 trim5_2 trim5_1
+ trim5_0 trim4_3 trim4_2 trim4_1 trim4_0 trim3_3 trim3_2 trim3_1 trim3_0 trim2_3
+ trim2_2 trim2_1 trim2_0 trim1_3 trim1_2 trim1_1 trim1_0 trim0_3 trim0_2 trim0_1
+ trim0_0 kd2 kd1 kd0 kb2 kb1 kb0 rst1 rst2 cal_pol hold_i smp az cmp_clk cmp_en
+ sample_valid cal_done offset2_5 offset2_4 offset2_3 offset2_2 offset2_1 offset2_0 offset1_5
+ offset1_4 offset1_3 offset1_2 offset1_1 offset1_0 offset2_pos offset1_pos offset2_neg
+ offset1_neg ] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)

.ends controller_cosim
