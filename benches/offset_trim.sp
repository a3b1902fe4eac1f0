Offset trim, charge per frame at codes 0, +-1, +-32 and +-63

* Supplies and reference through its source impedance
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 50

* Summing node held at vref, the ammeter
vsum sum 0 {vref}

* 20 MHz clock with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Phase requests of nine 1 us frames, 0.5 ns after each rising clock edge
vsoc soc_src 0 pwl(0n 0 0.5n 0 0.7n {vdd} 50.5n {vdd} 50.7n 0 1000.5n 0 1000.7n {vdd}
+ 1050.5n {vdd} 1050.7n 0 2000.5n 0 2000.7n {vdd} 2050.5n {vdd} 2050.7n 0 3000.5n 0 3000.7n {vdd}
+ 3050.5n {vdd} 3050.7n 0 4000.5n 0 4000.7n {vdd} 4050.5n {vdd} 4050.7n 0 5000.5n 0 5000.7n {vdd}
+ 5050.5n {vdd} 5050.7n 0 6000.5n 0 6000.7n {vdd} 6050.5n {vdd} 6050.7n 0 7000.5n 0 7000.7n {vdd}
+ 7050.5n {vdd} 7050.7n 0 8000.5n 0 8000.7n {vdd} 8050.5n {vdd} 8050.7n 0)
vs s_src 0 pwl(0n 0 50.5n 0 50.7n {vdd} 100.5n {vdd} 100.7n 0 150.5n 0 150.7n {vdd}
+ 200.5n {vdd} 200.7n 0 250.5n 0 250.7n {vdd} 300.5n {vdd} 300.7n 0 350.5n 0 350.7n {vdd}
+ 400.5n {vdd} 400.7n 0 450.5n 0 450.7n {vdd} 500.5n {vdd} 500.7n 0 550.5n 0 550.7n {vdd}
+ 600.5n {vdd} 600.7n 0 650.5n 0 650.7n {vdd} 700.5n {vdd} 700.7n 0 750.5n 0 750.7n {vdd}
+ 800.5n {vdd} 800.7n 0 1050.5n 0 1050.7n {vdd} 1100.5n {vdd} 1100.7n 0 1150.5n 0 1150.7n {vdd}
+ 1200.5n {vdd} 1200.7n 0 1250.5n 0 1250.7n {vdd} 1300.5n {vdd} 1300.7n 0 1350.5n 0 1350.7n {vdd}
+ 1400.5n {vdd} 1400.7n 0 1450.5n 0 1450.7n {vdd} 1500.5n {vdd} 1500.7n 0 1550.5n 0 1550.7n {vdd}
+ 1600.5n {vdd} 1600.7n 0 1650.5n 0 1650.7n {vdd} 1700.5n {vdd} 1700.7n 0 1750.5n 0 1750.7n {vdd}
+ 1800.5n {vdd} 1800.7n 0 2050.5n 0 2050.7n {vdd} 2100.5n {vdd} 2100.7n 0 2150.5n 0 2150.7n {vdd}
+ 2200.5n {vdd} 2200.7n 0 2250.5n 0 2250.7n {vdd} 2300.5n {vdd} 2300.7n 0 2350.5n 0 2350.7n {vdd}
+ 2400.5n {vdd} 2400.7n 0 2450.5n 0 2450.7n {vdd} 2500.5n {vdd} 2500.7n 0 2550.5n 0 2550.7n {vdd}
+ 2600.5n {vdd} 2600.7n 0 2650.5n 0 2650.7n {vdd} 2700.5n {vdd} 2700.7n 0 2750.5n 0 2750.7n {vdd}
+ 2800.5n {vdd} 2800.7n 0 3050.5n 0 3050.7n {vdd} 3100.5n {vdd} 3100.7n 0 3150.5n 0 3150.7n {vdd}
+ 3200.5n {vdd} 3200.7n 0 3250.5n 0 3250.7n {vdd} 3300.5n {vdd} 3300.7n 0 3350.5n 0 3350.7n {vdd}
+ 3400.5n {vdd} 3400.7n 0 3450.5n 0 3450.7n {vdd} 3500.5n {vdd} 3500.7n 0 3550.5n 0 3550.7n {vdd}
+ 3600.5n {vdd} 3600.7n 0 3650.5n 0 3650.7n {vdd} 3700.5n {vdd} 3700.7n 0 3750.5n 0 3750.7n {vdd}
+ 3800.5n {vdd} 3800.7n 0 4050.5n 0 4050.7n {vdd} 4100.5n {vdd} 4100.7n 0 4150.5n 0 4150.7n {vdd}
+ 4200.5n {vdd} 4200.7n 0 4250.5n 0 4250.7n {vdd} 4300.5n {vdd} 4300.7n 0 4350.5n 0 4350.7n {vdd}
+ 4400.5n {vdd} 4400.7n 0 4450.5n 0 4450.7n {vdd} 4500.5n {vdd} 4500.7n 0 4550.5n 0 4550.7n {vdd}
+ 4600.5n {vdd} 4600.7n 0 4650.5n 0 4650.7n {vdd} 4700.5n {vdd} 4700.7n 0 4750.5n 0 4750.7n {vdd}
+ 4800.5n {vdd} 4800.7n 0 5050.5n 0 5050.7n {vdd} 5100.5n {vdd} 5100.7n 0 5150.5n 0 5150.7n {vdd}
+ 5200.5n {vdd} 5200.7n 0 5250.5n 0 5250.7n {vdd} 5300.5n {vdd} 5300.7n 0 5350.5n 0 5350.7n {vdd}
+ 5400.5n {vdd} 5400.7n 0 5450.5n 0 5450.7n {vdd} 5500.5n {vdd} 5500.7n 0 5550.5n 0 5550.7n {vdd}
+ 5600.5n {vdd} 5600.7n 0 5650.5n 0 5650.7n {vdd} 5700.5n {vdd} 5700.7n 0 5750.5n 0 5750.7n {vdd}
+ 5800.5n {vdd} 5800.7n 0 6050.5n 0 6050.7n {vdd} 6100.5n {vdd} 6100.7n 0 6150.5n 0 6150.7n {vdd}
+ 6200.5n {vdd} 6200.7n 0 6250.5n 0 6250.7n {vdd} 6300.5n {vdd} 6300.7n 0 6350.5n 0 6350.7n {vdd}
+ 6400.5n {vdd} 6400.7n 0 6450.5n 0 6450.7n {vdd} 6500.5n {vdd} 6500.7n 0 6550.5n 0 6550.7n {vdd}
+ 6600.5n {vdd} 6600.7n 0 6650.5n 0 6650.7n {vdd} 6700.5n {vdd} 6700.7n 0 6750.5n 0 6750.7n {vdd}
+ 6800.5n {vdd} 6800.7n 0 7050.5n 0 7050.7n {vdd} 7100.5n {vdd} 7100.7n 0 7150.5n 0 7150.7n {vdd}
+ 7200.5n {vdd} 7200.7n 0 7250.5n 0 7250.7n {vdd} 7300.5n {vdd} 7300.7n 0 7350.5n 0 7350.7n {vdd}
+ 7400.5n {vdd} 7400.7n 0 7450.5n 0 7450.7n {vdd} 7500.5n {vdd} 7500.7n 0 7550.5n 0 7550.7n {vdd}
+ 7600.5n {vdd} 7600.7n 0 7650.5n 0 7650.7n {vdd} 7700.5n {vdd} 7700.7n 0 7750.5n 0 7750.7n {vdd}
+ 7800.5n {vdd} 7800.7n 0 8050.5n 0 8050.7n {vdd} 8100.5n {vdd} 8100.7n 0 8150.5n 0 8150.7n {vdd}
+ 8200.5n {vdd} 8200.7n 0 8250.5n 0 8250.7n {vdd} 8300.5n {vdd} 8300.7n 0 8350.5n 0 8350.7n {vdd}
+ 8400.5n {vdd} 8400.7n 0 8450.5n 0 8450.7n {vdd} 8500.5n {vdd} 8500.7n 0 8550.5n 0 8550.7n {vdd}
+ 8600.5n {vdd} 8600.7n 0 8650.5n 0 8650.7n {vdd} 8700.5n {vdd} 8700.7n 0 8750.5n 0 8750.7n {vdd}
+ 8800.5n {vdd} 8800.7n 0)
vt t_src 0 pwl(0n 0 100.5n 0 100.7n {vdd} 150.5n {vdd} 150.7n 0 200.5n 0 200.7n {vdd}
+ 250.5n {vdd} 250.7n 0 300.5n 0 300.7n {vdd} 350.5n {vdd} 350.7n 0 400.5n 0 400.7n {vdd}
+ 450.5n {vdd} 450.7n 0 500.5n 0 500.7n {vdd} 550.5n {vdd} 550.7n 0 600.5n 0 600.7n {vdd}
+ 650.5n {vdd} 650.7n 0 700.5n 0 700.7n {vdd} 750.5n {vdd} 750.7n 0 800.5n 0 800.7n {vdd}
+ 850.5n {vdd} 850.7n 0 1100.5n 0 1100.7n {vdd} 1150.5n {vdd} 1150.7n 0 1200.5n 0 1200.7n {vdd}
+ 1250.5n {vdd} 1250.7n 0 1300.5n 0 1300.7n {vdd} 1350.5n {vdd} 1350.7n 0 1400.5n 0 1400.7n {vdd}
+ 1450.5n {vdd} 1450.7n 0 1500.5n 0 1500.7n {vdd} 1550.5n {vdd} 1550.7n 0 1600.5n 0 1600.7n {vdd}
+ 1650.5n {vdd} 1650.7n 0 1700.5n 0 1700.7n {vdd} 1750.5n {vdd} 1750.7n 0 1800.5n 0 1800.7n {vdd}
+ 1850.5n {vdd} 1850.7n 0 2100.5n 0 2100.7n {vdd} 2150.5n {vdd} 2150.7n 0 2200.5n 0 2200.7n {vdd}
+ 2250.5n {vdd} 2250.7n 0 2300.5n 0 2300.7n {vdd} 2350.5n {vdd} 2350.7n 0 2400.5n 0 2400.7n {vdd}
+ 2450.5n {vdd} 2450.7n 0 2500.5n 0 2500.7n {vdd} 2550.5n {vdd} 2550.7n 0 2600.5n 0 2600.7n {vdd}
+ 2650.5n {vdd} 2650.7n 0 2700.5n 0 2700.7n {vdd} 2750.5n {vdd} 2750.7n 0 2800.5n 0 2800.7n {vdd}
+ 2850.5n {vdd} 2850.7n 0 3100.5n 0 3100.7n {vdd} 3150.5n {vdd} 3150.7n 0 3200.5n 0 3200.7n {vdd}
+ 3250.5n {vdd} 3250.7n 0 3300.5n 0 3300.7n {vdd} 3350.5n {vdd} 3350.7n 0 3400.5n 0 3400.7n {vdd}
+ 3450.5n {vdd} 3450.7n 0 3500.5n 0 3500.7n {vdd} 3550.5n {vdd} 3550.7n 0 3600.5n 0 3600.7n {vdd}
+ 3650.5n {vdd} 3650.7n 0 3700.5n 0 3700.7n {vdd} 3750.5n {vdd} 3750.7n 0 3800.5n 0 3800.7n {vdd}
+ 3850.5n {vdd} 3850.7n 0 4100.5n 0 4100.7n {vdd} 4150.5n {vdd} 4150.7n 0 4200.5n 0 4200.7n {vdd}
+ 4250.5n {vdd} 4250.7n 0 4300.5n 0 4300.7n {vdd} 4350.5n {vdd} 4350.7n 0 4400.5n 0 4400.7n {vdd}
+ 4450.5n {vdd} 4450.7n 0 4500.5n 0 4500.7n {vdd} 4550.5n {vdd} 4550.7n 0 4600.5n 0 4600.7n {vdd}
+ 4650.5n {vdd} 4650.7n 0 4700.5n 0 4700.7n {vdd} 4750.5n {vdd} 4750.7n 0 4800.5n 0 4800.7n {vdd}
+ 4850.5n {vdd} 4850.7n 0 5100.5n 0 5100.7n {vdd} 5150.5n {vdd} 5150.7n 0 5200.5n 0 5200.7n {vdd}
+ 5250.5n {vdd} 5250.7n 0 5300.5n 0 5300.7n {vdd} 5350.5n {vdd} 5350.7n 0 5400.5n 0 5400.7n {vdd}
+ 5450.5n {vdd} 5450.7n 0 5500.5n 0 5500.7n {vdd} 5550.5n {vdd} 5550.7n 0 5600.5n 0 5600.7n {vdd}
+ 5650.5n {vdd} 5650.7n 0 5700.5n 0 5700.7n {vdd} 5750.5n {vdd} 5750.7n 0 5800.5n 0 5800.7n {vdd}
+ 5850.5n {vdd} 5850.7n 0 6100.5n 0 6100.7n {vdd} 6150.5n {vdd} 6150.7n 0 6200.5n 0 6200.7n {vdd}
+ 6250.5n {vdd} 6250.7n 0 6300.5n 0 6300.7n {vdd} 6350.5n {vdd} 6350.7n 0 6400.5n 0 6400.7n {vdd}
+ 6450.5n {vdd} 6450.7n 0 6500.5n 0 6500.7n {vdd} 6550.5n {vdd} 6550.7n 0 6600.5n 0 6600.7n {vdd}
+ 6650.5n {vdd} 6650.7n 0 6700.5n 0 6700.7n {vdd} 6750.5n {vdd} 6750.7n 0 6800.5n 0 6800.7n {vdd}
+ 6850.5n {vdd} 6850.7n 0 7100.5n 0 7100.7n {vdd} 7150.5n {vdd} 7150.7n 0 7200.5n 0 7200.7n {vdd}
+ 7250.5n {vdd} 7250.7n 0 7300.5n 0 7300.7n {vdd} 7350.5n {vdd} 7350.7n 0 7400.5n 0 7400.7n {vdd}
+ 7450.5n {vdd} 7450.7n 0 7500.5n 0 7500.7n {vdd} 7550.5n {vdd} 7550.7n 0 7600.5n 0 7600.7n {vdd}
+ 7650.5n {vdd} 7650.7n 0 7700.5n 0 7700.7n {vdd} 7750.5n {vdd} 7750.7n 0 7800.5n 0 7800.7n {vdd}
+ 7850.5n {vdd} 7850.7n 0 8100.5n 0 8100.7n {vdd} 8150.5n {vdd} 8150.7n 0 8200.5n 0 8200.7n {vdd}
+ 8250.5n {vdd} 8250.7n 0 8300.5n 0 8300.7n {vdd} 8350.5n {vdd} 8350.7n 0 8400.5n 0 8400.7n {vdd}
+ 8450.5n {vdd} 8450.7n 0 8500.5n 0 8500.7n {vdd} 8550.5n {vdd} 8550.7n 0 8600.5n 0 8600.7n {vdd}
+ 8650.5n {vdd} 8650.7n 0 8700.5n 0 8700.7n {vdd} 8750.5n {vdd} 8750.7n 0 8800.5n 0 8800.7n {vdd}
+ 8850.5n {vdd} 8850.7n 0)
veoc eoc_src 0 pwl(0n 0 850.5n 0 850.7n {vdd} 900.5n {vdd} 900.7n 0 1850.5n 0 1850.7n {vdd}
+ 1900.5n {vdd} 1900.7n 0 2850.5n 0 2850.7n {vdd} 2900.5n {vdd} 2900.7n 0 3850.5n 0 3850.7n {vdd}
+ 3900.5n {vdd} 3900.7n 0 4850.5n 0 4850.7n {vdd} 4900.5n {vdd} 4900.7n 0 5850.5n 0 5850.7n {vdd}
+ 5900.5n {vdd} 5900.7n 0 6850.5n 0 6850.7n {vdd} 6900.5n {vdd} 6900.7n 0 7850.5n 0 7850.7n {vdd}
+ 7900.5n {vdd} 7900.7n 0 8850.5n 0 8850.7n {vdd} 8900.5n {vdd} 8900.7n 0)
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbeoc eoc_src 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2

* Phase generator, loaded as in the core
xphases clk soc s t eoc ps pt psoc peoc vdd 0 phases
cps ps 0 250f
cpt pt 0 250f
cpsoc psoc 0 250f
cpeoc peoc 0 250f

* Code of each frame: 0, 0, +1, -1, +32, -32, +63, -63, 0
* The code changes with soc, as the controller changes it at slot 0.
vpos pos 0 pwl(0n 0 2000.5n 0 2000.7n {vdd} 3000.5n {vdd} 3000.7n 0 4000.5n 0 4000.7n {vdd}
+ 5000.5n {vdd} 5000.7n 0 6000.5n 0 6000.7n {vdd} 7000.5n {vdd} 7000.7n 0)
vneg neg 0 pwl(0n 0 3000.5n 0 3000.7n {vdd} 4000.5n {vdd} 4000.7n 0 5000.5n 0 5000.7n {vdd}
+ 6000.5n {vdd} 6000.7n 0 7000.5n 0 7000.7n {vdd} 8000.5n {vdd} 8000.7n 0)
vm0 m0 0 pwl(0n 0 2000.5n 0 2000.7n {vdd} 4000.5n {vdd} 4000.7n 0 6000.5n 0 6000.7n {vdd}
+ 8000.5n {vdd} 8000.7n 0)
vm1 m1 0 pwl(0n 0 6000.5n 0 6000.7n {vdd} 8000.5n {vdd} 8000.7n 0)
vm2 m2 0 pwl(0n 0 6000.5n 0 6000.7n {vdd} 8000.5n {vdd} 8000.7n 0)
vm3 m3 0 pwl(0n 0 6000.5n 0 6000.7n {vdd} 8000.5n {vdd} 8000.7n 0)
vm4 m4 0 pwl(0n 0 6000.5n 0 6000.7n {vdd} 8000.5n {vdd} 8000.7n 0)
vm5 m5 0 pwl(0n 0 4000.5n 0 4000.7n {vdd} 8000.5n {vdd} 8000.7n 0)

xtrim sum vref psoc ps pt peoc pos neg m0 m1 m2 m3 m4 m5 vdd 0 offset_trim

* Replica of C1a charged by 0.3 V to read this corner's LSB
vcapsrc capsrc 0 pwl(0 0 8990n 0 9010n 0.3)
xcapref capsrc capbot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcapamp capbot 0 0

.control
set num_threads=1
save i(vsum) i(vcapamp) v(peoc) v(vdd)

* A 0.5 ns step limit reads the sums of opposite codes within 0.04 LSB of a 0.1 ns run in a
* third of the time.
tran 0.5n 9080n
wrdata offset_trim_waves.txt i(vsum) i(vcapamp) v(peoc) v(vdd)
.endc
.end
