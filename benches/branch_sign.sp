Programmable branch, gain of both networks at both input signs

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 50
vcal vcal 0 0

* Input step from vref, set for each run by the control block
vinsrc vin_src vref_src dc 0.3
rin vin_src vin 100

* Summing nodes held at vref, one ammeter per branch
vsumpos sumpos 0 {vref}
vsumneg sumneg 0 {vref}

* 20 MHz clock with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Codes 1 and 255 in two frames, LSB first, timed as in the branch deck
vsoc soc_src 0 pwl(0n 0 0.5n 0 0.7n {vdd} 50.5n {vdd} 50.7n 0 1000.5n 0 1000.7n {vdd} 1050.5n {vdd}
+ 1050.7n 0)
vs s_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 100.5n {vdd} 100.7n 0 150.5n 0 150.7n {vdd} 200.5n {vdd}
+ 200.7n 0 250.5n 0 250.7n {vdd} 300.5n {vdd} 300.7n 0 350.5n 0 350.7n {vdd} 400.5n {vdd} 400.7n 0
+ 450.5n 0 450.7n {vdd} 500.5n {vdd} 500.7n 0 550.5n 0 550.7n {vdd} 600.5n {vdd} 600.7n 0 650.5n 0
+ 650.7n {vdd} 700.5n {vdd} 700.7n 0 750.5n 0 750.7n {vdd} 800.5n {vdd} 800.7n 0 1050.5n 0
+ 1050.7n {vdd} 1100.5n {vdd} 1100.7n 0 1150.5n 0 1150.7n {vdd} 1200.5n {vdd} 1200.7n 0 1250.5n 0
+ 1250.7n {vdd} 1300.5n {vdd} 1300.7n 0 1350.5n 0 1350.7n {vdd} 1400.5n {vdd} 1400.7n 0 1450.5n 0
+ 1450.7n {vdd} 1500.5n {vdd} 1500.7n 0 1550.5n 0 1550.7n {vdd} 1600.5n {vdd} 1600.7n 0 1650.5n 0
+ 1650.7n {vdd} 1700.5n {vdd} 1700.7n 0 1750.5n 0 1750.7n {vdd} 1800.5n {vdd} 1800.7n 0)
vt t_src 0 pwl(0n 0 100.5n 0 100.7n {vdd} 150.5n {vdd} 150.7n 0 200.5n 0 200.7n {vdd} 250.5n {vdd}
+ 250.7n 0 300.5n 0 300.7n {vdd} 350.5n {vdd} 350.7n 0 400.5n 0 400.7n {vdd} 450.5n {vdd} 450.7n 0
+ 500.5n 0 500.7n {vdd} 550.5n {vdd} 550.7n 0 600.5n 0 600.7n {vdd} 650.5n {vdd} 650.7n 0 700.5n 0
+ 700.7n {vdd} 750.5n {vdd} 750.7n 0 800.5n 0 800.7n {vdd} 850.5n {vdd} 850.7n 0 1100.5n 0
+ 1100.7n {vdd} 1150.5n {vdd} 1150.7n 0 1200.5n 0 1200.7n {vdd} 1250.5n {vdd} 1250.7n 0 1300.5n 0
+ 1300.7n {vdd} 1350.5n {vdd} 1350.7n 0 1400.5n 0 1400.7n {vdd} 1450.5n {vdd} 1450.7n 0 1500.5n 0
+ 1500.7n {vdd} 1550.5n {vdd} 1550.7n 0 1600.5n 0 1600.7n {vdd} 1650.5n {vdd} 1650.7n 0 1700.5n 0
+ 1700.7n {vdd} 1750.5n {vdd} 1750.7n 0 1800.5n 0 1800.7n {vdd} 1850.5n {vdd} 1850.7n 0)
veoc eoc_src 0 pwl(0n 0 850.5n 0 850.7n {vdd} 900.5n {vdd} 900.7n 0 1850.5n 0 1850.7n {vdd}
+ 1900.5n {vdd} 1900.7n 0)
vbit bit_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 150.5n {vdd} 150.7n 0 1050.5n 0 1050.7n {vdd}
+ 1850.5n {vdd} 1850.7n 0)
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbeoc eoc_src 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2
xbbit bit_src 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2

* Phase generator, loaded as in the branch deck
xphases clk soc s t eoc ps pt psoc peoc vdd 0 phases
cps ps 0 130f
cpt pt 0 130f
cpsoc psoc 0 130f
cpeoc peoc 0 130f

* Positive and negative branch, trim at code 8
xpos vin sumpos vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
xneg vin sumneg vref vcal ps pt psoc peoc bit 0 vdd 0 0 0 0 vdd vdd 0 branch

* Third branch, as the sign-changing one of the branch deck loads the phase lines
vsumload sumload 0 {vref}
xload vin sumload vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch

* Replica of C1a charged by 0.3 V to read this corner's capacitance
vcapsrc capsrc 0 pwl(0 0 1920n 0 1921n 0.3)
xcapref capsrc capbot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcapamp capbot 0 0

.control
set num_threads=1
save i(vsumpos) i(vsumneg) i(vcapamp) v(vin) v(vref)

* One run for each input level
* Each run prints a row of raw charges, which benches/branch_sign_measure.py turns into gains.
foreach level 0.3 -0.3 0.15 -0.15
  alter vinsrc dc = $level
  tran 0.1n 1990n

  meas tran vin_s avg v(vin) from=100n to=800n
  meas tran vref_s avg v(vref) from=100n to=800n
  let dv = vin_s - vref_s

  meas tran qcap integ i(vcapamp) from=1919n to=1990n
  let c1a = abs(qcap) / 0.3

  meas tran qpos1 integ i(vsumpos) from=849n to=905n
  meas tran qpos255 integ i(vsumpos) from=1849n to=1905n
  meas tran qneg1 integ i(vsumneg) from=849n to=905n
  meas tran qneg255 integ i(vsumneg) from=1849n to=1905n

  echo "conversion $level $&dv $&c1a $&qpos1 $&qpos255 $&qneg1 $&qneg255"
  destroy all
end
.endc
.end
