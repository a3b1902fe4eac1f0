EOC transfer of the F2 branch into the second integrator

* Blocks, which a configuration replaces by the cells that it lists
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/intcap.spice
.include ../cells/branch.spice
.include ../cells/phases.spice
.include ../cells/comparator.spice

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20

* Branch inputs, above vref for the step up and below it for the step down
vf2src vin_f2_src 0 pwl(0 {vref+0.3} 1125n {vref+0.3} 1126n {vref-0.3})
rf2 vin_f2_src vin_f2 100
vasrc vin_a_src 0 pwl(0 {vref+0.05} 1125n {vref+0.05} 1126n {vref-0.05})
ra vin_a_src vin_a 100
vhsrc vin_h_src 0 pwl(0 {vref+0.05} 1125n {vref+0.05} 1126n {vref-0.05})
rh vin_h_src vin_h 100
vcal vcal 0 0

* 20 MHz clock with 200 ps edges, its EOC slots stretched to 200 ns
* The long EOC lets each transfer finish with its switches closed, so the final value is that of a
* complete transfer and not one taken while it still moves.
vclk clk_src 0 pwl(0n 0 0.2n {vdd} 25n {vdd} 25.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0 100n 0
+ 100.2n {vdd} 125n {vdd} 125.2n 0 150n 0 150.2n {vdd} 175n {vdd} 175.2n 0 200n 0 200.2n {vdd}
+ 225n {vdd} 225.2n 0 250n 0 250.2n {vdd} 275n {vdd} 275.2n 0 300n 0 300.2n {vdd} 325n {vdd}
+ 325.2n 0 350n 0 350.2n {vdd} 375n {vdd} 375.2n 0 400n 0 400.2n {vdd} 425n {vdd} 425.2n 0
+ 450n 0 450.2n {vdd} 475n {vdd} 475.2n 0 500n 0 500.2n {vdd} 525n {vdd} 525.2n 0 550n 0
+ 550.2n {vdd} 575n {vdd} 575.2n 0 600n 0 600.2n {vdd} 625n {vdd} 625.2n 0 650n 0 650.2n {vdd}
+ 675n {vdd} 675.2n 0 700n 0 700.2n {vdd} 725n {vdd} 725.2n 0 750n 0 750.2n {vdd} 775n {vdd}
+ 775.2n 0 800n 0 800.2n {vdd} 825n {vdd} 825.2n 0 850n 0 850.2n {vdd} 875n {vdd} 875.2n 0
+ 1050n 0 1050.2n {vdd} 1075n {vdd} 1075.2n 0 1100n 0 1100.2n {vdd} 1125n {vdd} 1125.2n 0
+ 1150n 0 1150.2n {vdd} 1175n {vdd} 1175.2n 0 1200n 0 1200.2n {vdd} 1225n {vdd} 1225.2n 0
+ 1250n 0 1250.2n {vdd} 1275n {vdd} 1275.2n 0 1300n 0 1300.2n {vdd} 1325n {vdd} 1325.2n 0
+ 1350n 0 1350.2n {vdd} 1375n {vdd} 1375.2n 0 1400n 0 1400.2n {vdd} 1425n {vdd} 1425.2n 0
+ 1450n 0 1450.2n {vdd} 1475n {vdd} 1475.2n 0 1500n 0 1500.2n {vdd} 1525n {vdd} 1525.2n 0
+ 1550n 0 1550.2n {vdd} 1575n {vdd} 1575.2n 0 1600n 0 1600.2n {vdd} 1625n {vdd} 1625.2n 0
+ 1650n 0 1650.2n {vdd} 1675n {vdd} 1675.2n 0 1700n 0 1700.2n {vdd} 1725n {vdd} 1725.2n 0
+ 1750n 0 1750.2n {vdd} 1775n {vdd} 1775.2n 0 1800n 0 1800.2n {vdd} 1825n {vdd} 1825.2n 0
+ 1850n 0 1850.2n {vdd} 1875n {vdd} 1875.2n 0 1900n 0 1900.2n {vdd} 1925n {vdd} 1925.2n 0
+ 1950n 0 1950.2n {vdd} 1975n {vdd} 1975.2n 0 2000n 0 2000.2n {vdd} 2025n {vdd} 2025.2n 0
+ 2200n 0 2200.2n {vdd} 2225n {vdd} 2225.2n 0 2250n 0 2250.2n {vdd} 2275n {vdd} 2275.2n 0)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Phase requests of two frames at code 255, each in its own slot
vsoc soc_src 0 pwl(0n {vdd} 50.5n {vdd} 50.7n 0 1150.5n 0 1150.7n {vdd} 1200.5n {vdd} 1200.7n 0)
vs s_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 100.5n {vdd} 100.7n 0 150.5n 0 150.7n {vdd} 200.5n {vdd}
+ 200.7n 0 250.5n 0 250.7n {vdd} 300.5n {vdd} 300.7n 0 350.5n 0 350.7n {vdd} 400.5n {vdd}
+ 400.7n 0 450.5n 0 450.7n {vdd} 500.5n {vdd} 500.7n 0 550.5n 0 550.7n {vdd} 600.5n {vdd}
+ 600.7n 0 650.5n 0 650.7n {vdd} 700.5n {vdd} 700.7n 0 750.5n 0 750.7n {vdd} 800.5n {vdd}
+ 800.7n 0 1200.5n 0 1200.7n {vdd} 1250.5n {vdd} 1250.7n 0 1300.5n 0 1300.7n {vdd}
+ 1350.5n {vdd} 1350.7n 0 1400.5n 0 1400.7n {vdd} 1450.5n {vdd} 1450.7n 0 1500.5n 0
+ 1500.7n {vdd} 1550.5n {vdd} 1550.7n 0 1600.5n 0 1600.7n {vdd} 1650.5n {vdd} 1650.7n 0
+ 1700.5n 0 1700.7n {vdd} 1750.5n {vdd} 1750.7n 0 1800.5n 0 1800.7n {vdd} 1850.5n {vdd}
+ 1850.7n 0 1900.5n 0 1900.7n {vdd} 1950.5n {vdd} 1950.7n 0)
vt t_src 0 pwl(0n 0 100.5n 0 100.7n {vdd} 150.5n {vdd} 150.7n 0 200.5n 0 200.7n {vdd}
+ 250.5n {vdd} 250.7n 0 300.5n 0 300.7n {vdd} 350.5n {vdd} 350.7n 0 400.5n 0 400.7n {vdd}
+ 450.5n {vdd} 450.7n 0 500.5n 0 500.7n {vdd} 550.5n {vdd} 550.7n 0 600.5n 0 600.7n {vdd}
+ 650.5n {vdd} 650.7n 0 700.5n 0 700.7n {vdd} 750.5n {vdd} 750.7n 0 800.5n 0 800.7n {vdd}
+ 850.5n {vdd} 850.7n 0 1250.5n 0 1250.7n {vdd} 1300.5n {vdd} 1300.7n 0 1350.5n 0 1350.7n {vdd}
+ 1400.5n {vdd} 1400.7n 0 1450.5n 0 1450.7n {vdd} 1500.5n {vdd} 1500.7n 0 1550.5n 0
+ 1550.7n {vdd} 1600.5n {vdd} 1600.7n 0 1650.5n 0 1650.7n {vdd} 1700.5n {vdd} 1700.7n 0
+ 1750.5n 0 1750.7n {vdd} 1800.5n {vdd} 1800.7n 0 1850.5n 0 1850.7n {vdd} 1900.5n {vdd}
+ 1900.7n 0 1950.5n 0 1950.7n {vdd} 2000.5n {vdd} 2000.7n 0)
veoc eoc_src 0 pwl(0n 0 850.5n 0 850.7n {vdd} 1050.5n {vdd} 1050.7n 0 2000.5n 0 2000.7n {vdd}
+ 2200.5n {vdd} 2200.7n 0)
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbeoc eoc_src 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2
vbit bit_src 0 {vdd}
xbbit bit_src 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2

* Integrator reset before each frame
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 1100n 0 1100.2n {vdd} 1250n {vdd} 1250.2n 0)
vrstb rstb_src 0 pwl(0 0 100n 0 100.2n {vdd} 1100n {vdd} 1100.2n 0 1250n 0 1250.2n {vdd})
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbrstb rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* Phase generator, loaded by the four branches that are not in this bench
xphases clk soc s t eoc ps pt psoc peoc vdd 0 phases
cps ps 0 120f
cpt pt 0 120f
cpsoc psoc 0 120f
cpeoc peoc 0 120f

* Bias and the second integrator with B at 1 pF
xbias vdd 0 ib1 ib2 ibc bias
xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota vdd 0 vref sum2 vout ib2 ota
xarray sum2 vout 0 0 0 rst rstb vdd 0 intcap

* Branches F2, A and H on the summing node, all positive at code 255 with trim code 8
xf2 vin_f2 sum2 vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
xa vin_a sum2 vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
xh vin_h sum2 vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch

* I capacitor, its far plate stepped after each reset
* vout starts near 0.85 V for the step up and near 0.95 V for the step down. The two transfers are
* not equal: at tt they end near 1.18 V and 0.49 V, so the step down leaves the output range.
visrc i_src 0 pwl(0 {vref} 200n {vref} 202n {vref+0.05} 1300n {vref+0.05} 1302n {vref})
ri i_src iplate 20
xcapi sum2 iplate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Output load: branch C sampling vout, the comparator with its track switch open, and wiring
* Calibration holds smp high only outside EOC, so the hold capacitor never loads an EOC transfer.
xc vout sumc vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
vsumc sumc 0 {vref}
xcmp vdd 0 vout vref 0 0 0 vdd cmp_out ibc comparator
cwire2 sum2 0 30f
cwireout vout 0 50f

.control
set num_threads=1
save v(vout) v(peoc) v(vdd)
tran 0.05n 2250n 0 0.2n

* EOC windows
meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2
meas tran teoc_up when v(peoc)=$&half rise=1 td=840n
meas tran tend_up when v(peoc)=$&half fall=1 td=840n
meas tran teoc_dn when v(peoc)=$&half rise=1 td=1990n
meas tran tend_dn when v(peoc)=$&half fall=1 td=1990n
let tfinal_up = tend_up - 0.5n
let tfinal_dn = tend_dn - 0.5n

* Step up, final value at the end of the long EOC
meas tran vstart_up find v(vout) at=840n
meas tran vfinal_up find v(vout) at=$&tfinal_up
let step_up_v = vfinal_up - vstart_up
echo "vout_up_final = $&vfinal_up"
echo "step_up_v = $&step_up_v"
let band_up = 0.001 * abs(step_up_v)
let miss_up = abs(v(vout) - vfinal_up)
meas tran tsettle_up when miss_up=$&band_up cross=last from=$&teoc_up to=$&tfinal_up
let settle_up_ns = (tsettle_up - teoc_up) * 1e9
echo "settle_up_ns = $&settle_up_ns"

* Step down
meas tran vstart_dn find v(vout) at=1990n
meas tran vfinal_dn find v(vout) at=$&tfinal_dn
let step_dn_v = vfinal_dn - vstart_dn
echo "vout_dn_final = $&vfinal_dn"
echo "step_dn_v = $&step_dn_v"
let band_dn = 0.001 * abs(step_dn_v)
let miss_dn = abs(v(vout) - vfinal_dn)
meas tran tsettle_dn when miss_dn=$&band_dn cross=last from=$&teoc_dn to=$&tfinal_dn
let settle_dn_ns = (tsettle_dn - teoc_dn) * 1e9
echo "settle_dn_ns = $&settle_dn_ns"

* Worst of the two
let settle_ns = max(settle_up_ns, settle_dn_ns)
echo "settle_ns = $&settle_ns"
.endc
.end
