EOC transfer of the F2 branch into the second integrator

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20

* Branch inputs for a 0.4 V output step, F2 raised to cover the switch offsets
vf2src vin_f2_src 0 {vref+0.37}
rf2 vin_f2_src vin_f2 100
vasrc vin_a_src 0 {vref+0.05}
ra vin_a_src vin_a 100
vhsrc vin_h_src 0 {vref+0.05}
rh vin_h_src vin_h 100
vcal vcal 0 0

* 20 MHz clock with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Phase requests of one frame at code 255, 0.5 ns after each rising clock edge
vsoc soc_src 0 pwl(0n 0 0.5n 0 0.7n {vdd} 50.5n {vdd} 50.7n 0)
vs s_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 100.5n {vdd} 100.7n 0 150.5n 0 150.7n {vdd} 200.5n {vdd}
+ 200.7n 0 250.5n 0 250.7n {vdd} 300.5n {vdd} 300.7n 0 350.5n 0 350.7n {vdd} 400.5n {vdd} 400.7n 0
+ 450.5n 0 450.7n {vdd} 500.5n {vdd} 500.7n 0 550.5n 0 550.7n {vdd} 600.5n {vdd} 600.7n 0 650.5n 0
+ 650.7n {vdd} 700.5n {vdd} 700.7n 0 750.5n 0 750.7n {vdd} 800.5n {vdd} 800.7n 0)
vt t_src 0 pwl(0n 0 100.5n 0 100.7n {vdd} 150.5n {vdd} 150.7n 0 200.5n 0 200.7n {vdd} 250.5n {vdd}
+ 250.7n 0 300.5n 0 300.7n {vdd} 350.5n {vdd} 350.7n 0 400.5n 0 400.7n {vdd} 450.5n {vdd} 450.7n 0
+ 500.5n 0 500.7n {vdd} 550.5n {vdd} 550.7n 0 600.5n 0 600.7n {vdd} 650.5n {vdd} 650.7n 0 700.5n 0
+ 700.7n {vdd} 750.5n {vdd} 750.7n 0 800.5n 0 800.7n {vdd} 850.5n {vdd} 850.7n 0)
veoc eoc_src 0 pwl(0n 0 850.5n 0 850.7n {vdd} 900.5n {vdd} 900.7n 0)
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbeoc eoc_src 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2
vbit bit_src 0 {vdd}
xbbit bit_src 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2

* Integrator reset, released at 100 ns
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vrstb rstb_src 0 pwl(0 0 100n 0 100.2n {vdd})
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
xloadcmp ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota vdd 0 vref sum2 vout ib2 ota
xarray sum2 vout 0 0 0 rst rstb vdd 0 intcap

* Branches F2, A and H on the summing node, all positive at code 255 with trim code 8
xf2 vin_f2 sum2 vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
xa vin_a sum2 vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
xh vin_h sum2 vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch

* I capacitor, its far plate stepped by 0.2 V after the reset to start vout near 0.7 V
visrc i_src 0 pwl(0 {vref} 200n {vref} 202n {vref+0.2})
ri i_src iplate 20
xcapi sum2 iplate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Output load: branch C idle between its S phases, the comparator input and wiring
xc vout sumc vref vcal ps pt psoc peoc bit vdd 0 0 0 0 0 vdd vdd 0 branch
vsumc sumc 0 {vref}
xcapcmp vout 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwire2 sum2 0 30f
cwireout vout 0 50f

.control
set num_threads=1
save v(vout) v(peoc) v(vdd) v(sum2)
tran 0.05n 950n

* EOC window
meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2
meas tran teoc when v(peoc)=$&half rise=1
meas tran tend when v(peoc)=$&half fall=1
let tfinal = tend - 0.3n
meas tran vstart find v(vout) at=800n
meas tran vfinal find v(vout) at=$&tfinal
let step_v = vfinal - vstart
echo "step_v = $&step_v"

* Last moment outside 0.1% of the step around the final value
let band = 0.001 * abs(step_v)
let miss = abs(v(vout) - vfinal)
meas tran tsettle when miss=$&band cross=last from=$&teoc to=$&tfinal
let settle_ns = (tsettle - teoc) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
