* Integrating capacitor array

.subckt intcap top bot k0 k1 k2 rst rstb vdd vss

* Fixed 1 pF
xc0 top bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 2 fF/um2 with 0.15 um of edge growth gives 1 pF

* Switched 2 pF
xi0 kb0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level, minimum inverter
xj0 kb0 k0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as above
xc00 t0 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF units
xc01 t0 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsn0 top k0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=4.35 as=7.25 pd=31.74 ps=52.9  $ with xsp0, 2 pF times Ron stays under 0.5 ns at ss_cold
xsp0 top kb0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=14 ad=15.225 as=17.4 pd=109.06 ps=124.64  $ carries most of the current near 0.9 V
xqn0 t0 kb0 bot vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the idle plate on bot, no speed needed
xqp0 t0 k0 bot vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xqn0

* Switched 4 pF
xi1 kb1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level, minimum inverter
xj1 kb1 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as above
xc10 t1 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF units
xc11 t1 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc12 t1 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc13 t1 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsn1 top k1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64  $ with xsp1, 4 pF times Ron stays under 0.5 ns at ss_cold
xsp1 top kb1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=0.35 nf=28 ad=30.45 as=32.625 pd=218.12 ps=233.7  $ carries most of the current near 0.9 V
xqn1 t1 kb1 bot vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the idle plate on bot, no speed needed
xqp1 t1 k1 bot vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xqn1

* Switched 8 pF
xi2 kb2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static level, minimum inverter
xj2 kb2 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as above
xc20 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF units
xc21 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc22 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc23 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc24 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc25 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc26 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc27 t2 bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsn2 top k2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7  $ with xsp2, 8 pF times Ron stays under 0.5 ns at ss_cold
xsp2 top kb2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=420 l=0.35 nf=56 ad=60.9 as=63.075 pd=436.24 ps=451.82  $ carries most of the current near 0.9 V
xqn2 t2 kb2 bot vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the idle plate on bot, no speed needed
xqp2 t2 k2 bot vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xqn2

* Calibration reset
xrn top rst bot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ about 2 kOhm at ss_cold, a 6 ns time constant with the 3 pF calibration array
xrp top rstb bot vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ as xrn

.ends
