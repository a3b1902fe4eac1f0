* Two-stage integrator OTA

.subckt ota vdd vss inp inn out ib

* Bias reference diode
xpref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit for the 10 uA from the bias block

* Tail and cascode gate bias
xpb1 vbn1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, 10 uA
xnb1 vbn1 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.915 as=3.915 pd=27.58 ps=27.58  $ 1/36 of the tail, whose 0.27 V of Vds gives it less current than its ratio
xpb2 vbn2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, 10 uA
xnb2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ weak diode leaves the mirror about 0.28 V of Vds
xnb3 vbp2 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.915 as=3.915 pd=27.58 ps=27.58  $ matches xnb1, 10 uA
xpb3 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode leaves the top sources about 0.33 V

* Input pair and tail
xtail tail vbn1 vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42  $ about 300 uA, long and wide for a low gds, since its common-mode gain reaches the output through both stages
xinn folda inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ weak inversion for gm above 2 mS, low Vt for tail headroom
xinp foldb inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ on the first-stage output side, since the output stage inverts

* Folding current sources
xtopa folda ib vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7  $ 35 units, leaves about 150 uA for the cascode
xtopb foldb ib vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7  $ as xtopa

* PMOS cascodes
xpca mirror vbp2 folda vdd sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ short, keeps the folding pole high for 60 degrees at unity feedback
xpcb first vbp2 foldb vdd sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ as xpca

* NMOS cascode mirror
xnca mirror vbn2 srca vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ gm near 1.5 mS for a low source pole
xncb first vbn2 srcb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ as xnca
xnma srca mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ short, keeps the mirror pole high
xnmb srcb mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ as xnma

* Output stage
xdrv out first vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ short, keeps its gate small so the second pole stays above the loop crossover
xload out ib vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=0.5 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82  $ 56 units, about 560 uA, a single device so the output reaches 1.25 V at 1.62 V

* Miller compensation
xrz first zc vss sky130_fd_pr__res_high_po_1p41 l=1.6  $ about 640 Ohm, well above 1/gm of xdrv, so the left half-plane zero falls near the output pole of integrator 2 at ff with the drawn wiring
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ about 1.4 pF, low enough for the EOC transfer at ss_hot and high enough for the drawn integrator 1 at reset, bottom plate on the output so its parasitic joins the load

.ends
