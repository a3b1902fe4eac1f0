Elvaquad test decision, whole circuit with its controller
.include ../cells/elvaquad.spice
.include ../build/cal_test/cosim.spice
.include ../build/cal_test/case.spice

* supplies, reference through its own source impedance
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20

* 20 MHz clock with real edges, reset released after two clocks
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
xrstbuf rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* input held at vref, which calibration ignores
vin vin_src 0 {vref}
rin vin_src vin 1k

* controller running one test decision
xlogic clk rst_n cmp_out soc s t eoc
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3
+ trim6_0 trim6_1 trim6_2 trim6_3
+ kd0 kd1 kd2 kb0 kb1 kb2 rst1 rst2 cal_pol hold_i
+ smp az cmp_clk cmp_en sample_valid cal_done
+ offset1_0 offset1_1 offset1_2 offset1_3 offset1_4 offset1_5
+ offset2_0 offset2_1 offset2_2 offset2_3 offset2_4 offset2_5
+ offset1_pos offset1_neg offset2_pos offset2_neg vdd 0 cal_test_cosim

* biquad core
xdut vdd 0 vref vin vout v1 clk soc s t eoc
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3
+ trim6_0 trim6_1 trim6_2 trim6_3
+ kd0 kd1 kd2 kb0 kb1 kb2 rst1 rst2 cal_pol hold_i
+ smp az cmp_clk cmp_en cmp_out
+ offset1_0 offset1_1 offset1_2 offset1_3 offset1_4 offset1_5 offset1_pos offset1_neg
+ offset2_0 offset2_1 offset2_2 offset2_3 offset2_4 offset2_5 offset2_pos offset2_neg elvaquad

* comparator output load, one controller input
ccmp cmp_out 0 5f

.control
set num_threads=1
save vout vref cmp_out smp cmp_clk cal_pol

* run to just past the decision, which the case file places
tran 1n $&cal_test_stop 0 10n

* waveforms for the post script
linearize vout vref cmp_out smp cmp_clk cal_pol
wrdata cal_test_waves.txt vout vref cmp_out smp cmp_clk cal_pol
rusage time
.endc
.end
