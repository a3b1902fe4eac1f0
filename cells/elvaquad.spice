* Elvaquad biquad core

.subckt elvaquad vdd vss vref vin vout v1 clk soc s t eoc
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
+ offset2_0 offset2_1 offset2_2 offset2_3 offset2_4 offset2_5 offset2_pos offset2_neg

* switching control lines enter through kit buffers
* The enables, signs, array codes and offset codes change only at slot 0 or while the
* integrators are held in reset, so they come straight from the logic.
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xbsoc soc vss vss vdd vdd soc_b sky130_fd_sc_hd__buf_2
xbs s vss vss vdd vdd s_b sky130_fd_sc_hd__buf_2
xbt t vss vss vdd vdd t_b sky130_fd_sc_hd__buf_2
xbeoc eoc vss vss vdd vdd eoc_b sky130_fd_sc_hd__buf_2
xbbit0 bit0 vss vss vdd vdd bit0_b sky130_fd_sc_hd__buf_2
xbbit1 bit1 vss vss vdd vdd bit1_b sky130_fd_sc_hd__buf_2
xbbit2 bit2 vss vss vdd vdd bit2_b sky130_fd_sc_hd__buf_2
xbbit3 bit3 vss vss vdd vdd bit3_b sky130_fd_sc_hd__buf_2
xbbit4 bit4 vss vss vdd vdd bit4_b sky130_fd_sc_hd__buf_2
xbbit5 bit5 vss vss vdd vdd bit5_b sky130_fd_sc_hd__buf_2
xbbit6 bit6 vss vss vdd vdd bit6_b sky130_fd_sc_hd__buf_2
xbrst1 rst1 vss vss vdd vdd rst1_b sky130_fd_sc_hd__buf_2
xbrst2 rst2 vss vss vdd vdd rst2_b sky130_fd_sc_hd__buf_2
xirst1 rst1_b vss vss vdd vdd rst1_n sky130_fd_sc_hd__inv_2
xirst2 rst2_b vss vss vdd vdd rst2_n sky130_fd_sc_hd__inv_2
xbsmp smp vss vss vdd vdd smp_b sky130_fd_sc_hd__buf_2
xbaz az vss vss vdd vdd az_b sky130_fd_sc_hd__buf_2
xbcclk cmp_clk vss vss vdd vdd cmp_clk_b sky130_fd_sc_hd__buf_2
xbcpol cal_pol vss vss vdd vdd cal_pol_b sky130_fd_sc_hd__buf_2

* bias and phases
xbias vdd vss ib_ota1 ib_ota2 ib_cmp bias
xphases clk_b soc_b s_b t_b eoc_b ps pt psoc peoc vdd vss phases

* integrator 1: D array, output v1
xota1 vdd vss vref sum1 v1 ib_ota1 ota
xarrd sum1 v1 kd0 kd1 kd2 rst1_b rst1_n vdd vss intcap
xofs1 sum1 vref psoc ps pt peoc offset1_pos offset1_neg
+ offset1_0 offset1_1 offset1_2 offset1_3 offset1_4 offset1_5 vdd vss offset_trim

* integrator 2: B array, output vout
xota2 vdd vss vref sum2 vout ib_ota2 ota
xarrb sum2 vout kb0 kb1 kb2 rst2_b rst2_n vdd vss intcap
xofs2 sum2 vref psoc ps pt peoc offset2_pos offset2_neg
+ offset2_0 offset2_1 offset2_2 offset2_3 offset2_4 offset2_5 vdd vss offset_trim

* branches A C F1 F2 G H J
xbra v1 sum2 vref vcal ps pt psoc peoc bit0_b pos0 neg0 cal0 trim0_0 trim0_1 trim0_2 trim0_3 vdd vss branch
xbrc vout sum1 vref vcal ps pt psoc peoc bit1_b pos1 neg1 cal1 trim1_0 trim1_1 trim1_2 trim1_3 vdd vss branch
xbrf1 v1 sum1 vref vcal ps pt psoc peoc bit2_b pos2 neg2 cal2 trim2_0 trim2_1 trim2_2 trim2_3 vdd vss branch
xbrf2 vout sum2 vref vcal ps pt psoc peoc bit3_b pos3 neg3 cal3 trim3_0 trim3_1 trim3_2 trim3_3 vdd vss branch
xbrg vin sum1 vref vcal ps pt psoc peoc bit4_b pos4 neg4 cal4 trim4_0 trim4_1 trim4_2 trim4_3 vdd vss branch
xbrh vin sum2 vref vcal ps pt psoc peoc bit5_b pos5 neg5 cal5 trim5_0 trim5_1 trim5_2 trim5_3 vdd vss branch
xbrj vin sum2 vref vcal ps pt psoc peoc bit6_b pos6 neg6 cal6 trim6_0 trim6_1 trim6_2 trim6_3 vdd vss branch

* I capacitor, input tied to vref unless highpass
xicap vin sum2 vref hold_i vdd vss icap

* vcal level generator, on only while cmp_en marks calibration
xvcal vdd vss vref cal_pol_b cmp_en vcal vcal

* comparator on vout
xcmp vdd vss vout vref smp_b az_b cmp_clk_b cmp_en cmp_out ib_cmp comparator

* vref decoupling, 20 pF of MIM
xcdec vref vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* estimated wire loads between blocks
cw_sum1 sum1 vss 40f
cw_sum2 sum2 vss 40f
cw_v1 v1 vss 60f
cw_vout vout vss 60f
cw_vin vin vss 40f
cw_vcal vcal vss 60f
cw_ps ps vss 80f
cw_pt pt vss 80f
cw_psoc psoc vss 80f
cw_peoc peoc vss 80f
cw_bit0 bit0_b vss 15f
cw_bit1 bit1_b vss 15f
cw_bit2 bit2_b vss 15f
cw_bit3 bit3_b vss 15f
cw_bit4 bit4_b vss 15f
cw_bit5 bit5_b vss 15f
cw_bit6 bit6_b vss 15f
cw_ib1 ib_ota1 vss 20f
cw_ib2 ib_ota2 vss 20f
cw_ibc ib_cmp vss 20f
.ends elvaquad
