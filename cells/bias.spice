* Cascode current reference

.subckt bias vdd vss ib_ota1 ib_ota2 ib_cmp

* PMOS mirror
xp1 nl gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for matching and low gds, low Vt for headroom at 1.62 V
xp2 gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xp1

* NMOS pair and cascodes
xn1 n1 nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, weak inversion at 10 uA
xn2 n2 nl rs vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ eight units set the Vgs difference across the resistor
xn3 nl gc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, equalises the Vds of xn1 and xn2
xn4 gp gc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xn3
x_r rs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5  $ about 12 kOhm sets 10 uA

* Cascode gate bias
xp5 gc gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of xp1, 10 uA
xn5 gc gc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode lifts gc one Vdsat above the cascodes

* Start-up
xs1 sense vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, well under 1 uA
xs2 sense nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overpowers xs1 once nl is up
xs3 gp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls gp low while the core is off

* Output sinks
xota1 ib_ota1 nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of xn1, 10 uA
xota2 ib_ota2 nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of xn1, 10 uA
xcmp ib_cmp nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of xn1, 10 uA

.ends
