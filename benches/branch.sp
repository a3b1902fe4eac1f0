Programmable branch, charge per conversion at codes 1, 127, 128 and 255

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 50
vinsrc vin_src 0 {vref+0.3}
rin vin_src vin 100
vcal vcal 0 0

* Summing nodes held at vref, one ammeter per branch
vsumpos sumpos 0 {vref}
vsumneg sumneg 0 {vref}

* 20 MHz clock with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Phase requests and the bit stream, 0.5 ns after each rising clock edge
* Codes 1, 127, 128 and 255 in four frames, LSB first
vsoc soc_src 0 pwl(0n 0 0.5n 0 0.7n {vdd} 50.5n {vdd} 50.7n 0 1000.5n 0 1000.7n {vdd} 1050.5n {vdd}
+ 1050.7n 0 2000.5n 0 2000.7n {vdd} 2050.5n {vdd} 2050.7n 0 3000.5n 0 3000.7n {vdd} 3050.5n {vdd}
+ 3050.7n 0)
vs s_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 100.5n {vdd} 100.7n 0 150.5n 0 150.7n {vdd} 200.5n {vdd}
+ 200.7n 0 250.5n 0 250.7n {vdd} 300.5n {vdd} 300.7n 0 350.5n 0 350.7n {vdd} 400.5n {vdd} 400.7n 0
+ 450.5n 0 450.7n {vdd} 500.5n {vdd} 500.7n 0 550.5n 0 550.7n {vdd} 600.5n {vdd} 600.7n 0 650.5n 0
+ 650.7n {vdd} 700.5n {vdd} 700.7n 0 750.5n 0 750.7n {vdd} 800.5n {vdd} 800.7n 0 1050.5n 0
+ 1050.7n {vdd} 1100.5n {vdd} 1100.7n 0 1150.5n 0 1150.7n {vdd} 1200.5n {vdd} 1200.7n 0 1250.5n 0
+ 1250.7n {vdd} 1300.5n {vdd} 1300.7n 0 1350.5n 0 1350.7n {vdd} 1400.5n {vdd} 1400.7n 0 1450.5n 0
+ 1450.7n {vdd} 1500.5n {vdd} 1500.7n 0 1550.5n 0 1550.7n {vdd} 1600.5n {vdd} 1600.7n 0 1650.5n 0
+ 1650.7n {vdd} 1700.5n {vdd} 1700.7n 0 1750.5n 0 1750.7n {vdd} 1800.5n {vdd} 1800.7n 0 2050.5n 0
+ 2050.7n {vdd} 2100.5n {vdd} 2100.7n 0 2150.5n 0 2150.7n {vdd} 2200.5n {vdd} 2200.7n 0 2250.5n 0
+ 2250.7n {vdd} 2300.5n {vdd} 2300.7n 0 2350.5n 0 2350.7n {vdd} 2400.5n {vdd} 2400.7n 0 2450.5n 0
+ 2450.7n {vdd} 2500.5n {vdd} 2500.7n 0 2550.5n 0 2550.7n {vdd} 2600.5n {vdd} 2600.7n 0 2650.5n 0
+ 2650.7n {vdd} 2700.5n {vdd} 2700.7n 0 2750.5n 0 2750.7n {vdd} 2800.5n {vdd} 2800.7n 0 3050.5n 0
+ 3050.7n {vdd} 3100.5n {vdd} 3100.7n 0 3150.5n 0 3150.7n {vdd} 3200.5n {vdd} 3200.7n 0 3250.5n 0
+ 3250.7n {vdd} 3300.5n {vdd} 3300.7n 0 3350.5n 0 3350.7n {vdd} 3400.5n {vdd} 3400.7n 0 3450.5n 0
+ 3450.7n {vdd} 3500.5n {vdd} 3500.7n 0 3550.5n 0 3550.7n {vdd} 3600.5n {vdd} 3600.7n 0 3650.5n 0
+ 3650.7n {vdd} 3700.5n {vdd} 3700.7n 0 3750.5n 0 3750.7n {vdd} 3800.5n {vdd} 3800.7n 0)
vt t_src 0 pwl(0n 0 100.5n 0 100.7n {vdd} 150.5n {vdd} 150.7n 0 200.5n 0 200.7n {vdd} 250.5n {vdd}
+ 250.7n 0 300.5n 0 300.7n {vdd} 350.5n {vdd} 350.7n 0 400.5n 0 400.7n {vdd} 450.5n {vdd} 450.7n 0
+ 500.5n 0 500.7n {vdd} 550.5n {vdd} 550.7n 0 600.5n 0 600.7n {vdd} 650.5n {vdd} 650.7n 0 700.5n 0
+ 700.7n {vdd} 750.5n {vdd} 750.7n 0 800.5n 0 800.7n {vdd} 850.5n {vdd} 850.7n 0 1100.5n 0
+ 1100.7n {vdd} 1150.5n {vdd} 1150.7n 0 1200.5n 0 1200.7n {vdd} 1250.5n {vdd} 1250.7n 0 1300.5n 0
+ 1300.7n {vdd} 1350.5n {vdd} 1350.7n 0 1400.5n 0 1400.7n {vdd} 1450.5n {vdd} 1450.7n 0 1500.5n 0
+ 1500.7n {vdd} 1550.5n {vdd} 1550.7n 0 1600.5n 0 1600.7n {vdd} 1650.5n {vdd} 1650.7n 0 1700.5n 0
+ 1700.7n {vdd} 1750.5n {vdd} 1750.7n 0 1800.5n 0 1800.7n {vdd} 1850.5n {vdd} 1850.7n 0 2100.5n 0
+ 2100.7n {vdd} 2150.5n {vdd} 2150.7n 0 2200.5n 0 2200.7n {vdd} 2250.5n {vdd} 2250.7n 0 2300.5n 0
+ 2300.7n {vdd} 2350.5n {vdd} 2350.7n 0 2400.5n 0 2400.7n {vdd} 2450.5n {vdd} 2450.7n 0 2500.5n 0
+ 2500.7n {vdd} 2550.5n {vdd} 2550.7n 0 2600.5n 0 2600.7n {vdd} 2650.5n {vdd} 2650.7n 0 2700.5n 0
+ 2700.7n {vdd} 2750.5n {vdd} 2750.7n 0 2800.5n 0 2800.7n {vdd} 2850.5n {vdd} 2850.7n 0 3100.5n 0
+ 3100.7n {vdd} 3150.5n {vdd} 3150.7n 0 3200.5n 0 3200.7n {vdd} 3250.5n {vdd} 3250.7n 0 3300.5n 0
+ 3300.7n {vdd} 3350.5n {vdd} 3350.7n 0 3400.5n 0 3400.7n {vdd} 3450.5n {vdd} 3450.7n 0 3500.5n 0
+ 3500.7n {vdd} 3550.5n {vdd} 3550.7n 0 3600.5n 0 3600.7n {vdd} 3650.5n {vdd} 3650.7n 0 3700.5n 0
+ 3700.7n {vdd} 3750.5n {vdd} 3750.7n 0 3800.5n 0 3800.7n {vdd} 3850.5n {vdd} 3850.7n 0)
veoc eoc_src 0 pwl(0n 0 850.5n 0 850.7n {vdd} 900.5n {vdd} 900.7n 0 1850.5n 0 1850.7n {vdd}
+ 1900.5n {vdd} 1900.7n 0 2850.5n 0 2850.7n {vdd} 2900.5n {vdd} 2900.7n 0 3850.5n 0 3850.7n {vdd}
+ 3900.5n {vdd} 3900.7n 0)
vbit bit_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 150.5n {vdd} 150.7n 0 1050.5n 0 1050.7n {vdd}
+ 1750.5n {vdd} 1750.7n 0 2750.5n 0 2750.7n {vdd} 2850.5n {vdd} 2850.7n 0 3050.5n 0 3050.7n {vdd}
+ 3850.5n {vdd} 3850.7n 0)
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbeoc eoc_src 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2
xbbit bit_src 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2

* Phase generator, loaded by four more branch inputs and the wiring of the core
xphases clk soc s t eoc ps pt psoc peoc vdd 0 phases
cps ps 0 130f
cpt pt 0 130f
cpsoc psoc 0 130f
cpeoc peoc 0 130f

* Positive and negative branch, trim at code 8
xpos vin sumpos vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
xneg vin sumneg vref vcal ps pt psoc peoc bit 0 vdd 0 0 0 0 vdd vdd 0 branch

* Branch whose sign changes in the hold slots, positive in frames 1 and 3
* A C1a left charged from the previous frame's sign shows as a difference from the fixed-sign branches.
vnegalt negalt_src 0 pwl(0 0 950n 0 950.2n {vdd} 1950n {vdd} 1950.2n 0 2950n 0 2950.2n {vdd})
xbnegalt negalt_src 0 0 vdd vdd negalt sky130_fd_sc_hd__buf_2
vposalt posalt_src 0 pwl(0 {vdd} 950n {vdd} 950.2n 0 1950n 0 1950.2n {vdd} 2950n {vdd} 2950.2n 0)
xbposalt posalt_src 0 0 vdd vdd posalt sky130_fd_sc_hd__buf_2
vsumalt sumalt 0 {vref}
xalt vin sumalt vref vcal ps pt psoc peoc bit posalt negalt 0 0 0 0 vdd vdd 0 branch

* Replica of C1a charged by 0.3 V to read this corner's capacitance
vcapsrc capsrc 0 pwl(0 0 3900n 0 3901n 0.3)
xcapref capsrc capbot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcapamp capbot 0 0

.control
set num_threads=1
save i(vsumpos) i(vsumneg) i(vsumalt) i(vcapamp) v(vdd) v(vin) v(vref) v(ps) v(pt) v(psoc) v(peoc)
tran 0.1n 3990n

* Blanking gap between S0 and T0 and between T0 and S1
meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2
meas tran gap_st trig v(ps) val=$&half fall=1 targ v(pt) val=$&half rise=1
meas tran gap_ts trig v(pt) val=$&half fall=1 targ v(ps) val=$&half rise=2
let gap_ns = min(gap_st, gap_ts) * 1e9
echo "gap_ns = $&gap_ns"

* C1a from the replica
meas tran qcap integ i(vcapamp) from=3899n to=3990n
let c1a = abs(qcap) / 0.3
let c1a_pf = c1a * 1e12
echo "c1a_pf = $&c1a_pf"

* Input step seen by the branch
meas tran vin_s avg v(vin) from=100n to=800n
meas tran vref_s avg v(vref) from=100n to=800n
let dv = vin_s - vref_s
let lsb = c1a * dv / 256

* Charge dumped into each summing node at EOC
meas tran qpos1 integ i(vsumpos) from=849n to=905n
meas tran qpos127 integ i(vsumpos) from=1849n to=1905n
meas tran qpos128 integ i(vsumpos) from=2849n to=2905n
meas tran qpos255 integ i(vsumpos) from=3849n to=3905n
meas tran qneg1 integ i(vsumneg) from=849n to=905n
meas tran qneg127 integ i(vsumneg) from=1849n to=1905n
meas tran qneg128 integ i(vsumneg) from=2849n to=2905n
meas tran qneg255 integ i(vsumneg) from=3849n to=3905n
meas tran qalt1 integ i(vsumalt) from=849n to=905n
meas tran qalt127 integ i(vsumalt) from=1849n to=1905n
meas tran qalt128 integ i(vsumalt) from=2849n to=2905n
meas tran qalt255 integ i(vsumalt) from=3849n to=3905n

* Errors in LSB against code/256 C1a dv
* A positive branch pulls the summing node down, so its ammeter reads negative charge.
let pos1_error_lsb = (-qpos1 - 1 * lsb) / lsb
let pos127_error_lsb = (-qpos127 - 127 * lsb) / lsb
let pos128_error_lsb = (-qpos128 - 128 * lsb) / lsb
let pos255_error_lsb = (-qpos255 - 255 * lsb) / lsb
let neg1_error_lsb = (qneg1 - 1 * lsb) / lsb
let neg127_error_lsb = (qneg127 - 127 * lsb) / lsb
let neg128_error_lsb = (qneg128 - 128 * lsb) / lsb
let neg255_error_lsb = (qneg255 - 255 * lsb) / lsb
echo "pos1_error_lsb = $&pos1_error_lsb"
echo "pos127_error_lsb = $&pos127_error_lsb"
echo "pos128_error_lsb = $&pos128_error_lsb"
echo "pos255_error_lsb = $&pos255_error_lsb"
echo "neg1_error_lsb = $&neg1_error_lsb"
echo "neg127_error_lsb = $&neg127_error_lsb"
echo "neg128_error_lsb = $&neg128_error_lsb"
echo "neg255_error_lsb = $&neg255_error_lsb"

* Gain and offset through codes 1 and 255, and the step from code 127 to 128 (one LSB when exact)
let pos_gain_error_pct = ((-qpos255 + qpos1) / (254 * lsb) - 1) * 100
let neg_gain_error_pct = ((qneg255 - qneg1) / (254 * lsb) - 1) * 100
let pos_offset_lsb = (-qpos1 / lsb) - (1 + pos_gain_error_pct / 100)
let neg_offset_lsb = (qneg1 / lsb) - (1 + neg_gain_error_pct / 100)
let pos_step128_lsb = (qpos127 - qpos128) / lsb
let neg_step128_lsb = (qneg128 - qneg127) / lsb
echo "pos_gain_error_pct = $&pos_gain_error_pct"
echo "neg_gain_error_pct = $&neg_gain_error_pct"
echo "pos_offset_lsb = $&pos_offset_lsb"
echo "neg_offset_lsb = $&neg_offset_lsb"
echo "pos_step128_lsb = $&pos_step128_lsb"
echo "neg_step128_lsb = $&neg_step128_lsb"

* Worst case of the eight
let errors = vector(8)
let errors[0] = abs(pos1_error_lsb)
let errors[1] = abs(pos127_error_lsb)
let errors[2] = abs(pos128_error_lsb)
let errors[3] = abs(pos255_error_lsb)
let errors[4] = abs(neg1_error_lsb)
let errors[5] = abs(neg127_error_lsb)
let errors[6] = abs(neg128_error_lsb)
let errors[7] = abs(neg255_error_lsb)
let worst_error_lsb = maximum(errors)
echo "worst_error_lsb = $&worst_error_lsb"

* Sign change against the fixed-sign branches, frame by frame
let changes = vector(4)
let changes[0] = abs(qalt1 - qpos1) / lsb
let changes[1] = abs(qalt127 - qneg127) / lsb
let changes[2] = abs(qalt128 - qpos128) / lsb
let changes[3] = abs(qalt255 - qneg255) / lsb
let sign_change_error_lsb = maximum(changes)
echo "sign_change_error_lsb = $&sign_change_error_lsb"
.endc
.end
