* Non-overlapping phase generator

.subckt phases clk soc s t eoc ps pt psoc peoc vdd vss

* Buffer the clock
xinclkn clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one load on the clock line
xinclkp clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one load on the clock line
xinclkpn clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the delay line and the blanking gate
xinclkpp clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the delay line and the blanking gate

* Delay line
* Long-channel inverters set the blanking gap. The line has an odd count of 5 stages, so its end is the inverted clock.
xdl1n dl1 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L = 1 um for delay
xdl1p dl1 clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L = 1 um for delay
xdl2n dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2p dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdl3n dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl3p dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdl4n dl4 dl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl4p dl4 dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdl5n clk_d dl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl5p clk_d dl4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Blanking window after each rising clock edge
xndblankn1 open clk_p ndblank_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds four phase gates
xndblankn2 ndblank_1 clk_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndblankp1 open clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds four phase gates
xndblankp2 open clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate soc into psoc
xndpsocn1 psoc_n soc ndpsoc_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndpsocn2 ndpsoc_1 open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndpsocp1 psoc_n soc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndpsocp2 psoc_n open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvpsocn psoc psoc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives seven branches, about 250 fF with wiring
xdrvpsocp psoc psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives seven branches, about 250 fF with wiring

* Gate s into ps
xndpsn1 ps_n s ndps_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndpsn2 ndps_1 open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndpsp1 ps_n s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndpsp2 ps_n open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvpsn ps ps_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives seven branches, about 250 fF with wiring
xdrvpsp ps ps_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives seven branches, about 250 fF with wiring

* Gate t into pt
xndptn1 pt_n t ndpt_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndptn2 ndpt_1 open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndptp1 pt_n t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndptp2 pt_n open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvptn pt pt_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives seven branches, about 250 fF with wiring
xdrvptp pt pt_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives seven branches, about 250 fF with wiring

* Gate eoc into peoc
xndpeocn1 peoc_n eoc ndpeoc_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndpeocn2 ndpeoc_1 open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndpeocp1 peoc_n eoc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xndpeocp2 peoc_n open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvpeocn peoc peoc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives seven branches, about 250 fF with wiring
xdrvpeocp peoc peoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives seven branches, about 250 fF with wiring

.ends phases
