* Folded-cascode OTA

.subckt ota vdd vss inp inn out ib

* Reference diode for the top sources
xpref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA unit, wide and long so the top sources keep their output resistance at 0.2 V

* Tail and cascode gate bias
xpb1 vbn1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ one unit, 10 uA
xnb1 vbn1 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit
xpb2 vbn2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ one unit, 10 uA
xnb2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode leaves the mirror about 0.25 V of Vds

* Wide-swing bias of the PMOS cascodes
xpr1 vbpx ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32  $ two top-source units on 10 uA, so it sits just in triode
xpr2 vbp2 vbp2 vbpx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about eight times the cascode current density sets the top sources near 0.22 V
xnb3 vbp2 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xnb1, 10 uA

* Input pair and tail
xtail tail vbn1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ 24 units, 240 uA
xinp folda inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ weak inversion for gm, low Vt for tail headroom
xinn foldb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ as xinp

* Folding current sources
xtopa folda ib vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=64 ad=92.8 as=94.25 pd=658.56 ps=669.28  $ 16 units, leaves 40 uA for the cascode
xtopb foldb ib vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=64 ad=92.8 as=94.25 pd=658.56 ps=669.28  $ as xtopa

* PMOS cascodes
xpca mirror vbp2 folda vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5  $ wide for a small overdrive at the top of the output range
xpcb out vbp2 foldb vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5  $ as xpca

* NMOS cascode mirror
xnca mirror vbn2 srca vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ low overdrive at the bottom of the output range
xncb out vbn2 srcb vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ as xnca
xnma srca mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ long for output resistance
xnmb srcb mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ as xnma

.ends
