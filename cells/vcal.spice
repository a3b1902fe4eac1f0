* Calibration level generator

.subckt vcal vdd vss vref pol en out

* Control inverters
xinvpoln pol_n pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, pol changes twice a decision
xinvpolp pol_n pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xinvenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* High level, a third of the way from vref to vdd
* Every leg is made of equal 1.65 kOhm units, so the ratio holds over temperature and corners.
xenp top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ about 4% of the 3.3 kOhm leg
xrh1 top hm vss sky130_fd_pr__res_high_po_0p69 l=2.6 $ 1.1 kOhm at hi settles a 1 pF sample to 6e-5 of its step
xrh2 hm hi vss sky130_fd_pr__res_high_po_0p69 l=2.6
xrh3 hi vref vss sky130_fd_pr__res_high_po_0p69 l=2.6

* Low level, a third of the way from vref to vss
xrl1 vref lo vss sky130_fd_pr__res_high_po_0p69 l=2.6
xrl2 lo lm vss sky130_fd_pr__res_high_po_0p69 l=2.6
xrl3 lm bot vss sky130_fd_pr__res_high_po_0p69 l=2.6
xenn bot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 2% of the 3.3 kOhm leg

* Output select
* Both strings stay on through calibration, so vref carries the same current in both halves.
xselp out pol_n hi vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ passes 1.2 V, about 0.2 kOhm
xseln out pol_n lo vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ passes 0.6 V, about 0.15 kOhm

.ends vcal
