* Integrator offset trim

.subckt offset_trim vsum vref psoc ps pt peoc pos neg m0 m1 m2 m3 m4 m5 vdd vss

* Binary array on the floating node top, bottom plates driven between vref and vss
* Each bit repeats a 1 um unit, the smallest MIM, so that its weight holds at every corner. The
* kit widens every plate by a fixed edge, which moved plates sized for area alone by a whole step
* at ff (design notes). Through the coupling capacitor below a unit moves 0.72 to 0.83 LSB of
* a branch (C1a x 0.3 V / 256).
xunit0_0 top q0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF
xunit1_0 top q1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit1_1 top q1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2_0 top q2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2_1 top q2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2_2 top q2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2_3 top q2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_0 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_1 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_2 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_3 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_4 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_5 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_6 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3_7 top q3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_0 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_1 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_2 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_3 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_4 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_5 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_6 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_7 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_8 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_9 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_10 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_11 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_12 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_13 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_14 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4_15 top q4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_0 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_1 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_2 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_3 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_4 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_5 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_6 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_7 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_8 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_9 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_10 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_11 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_12 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_13 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_14 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_15 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_16 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_17 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_18 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_19 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_20 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_21 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_22 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_23 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_24 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_25 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_26 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_27 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_28 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_29 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_30 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5_31 top q5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Coupling capacitor into the switched plate p
* While p is held by the summing node, top divides each 0.9 V step by about 2.6, so the full
* code of 63 steps is 45 to 52 LSB over the corners. That covers the worst fixed charge of two
* branches outside ss_cold (14.7 LSB each at ff_cold) and 3 sigma of OTA offset on two branches.
xcouple top p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF

* Tie of top to vref in SOC and S
* It opens 50 ns before p's, while p is still held, so its channel charge never reaches p.
xntien1 tie_n psoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xntien2 tie_n ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xntiep1 tie_n psoc ntie_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntiep2 ntie_1 ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xitien tie tie_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitiep tie tie_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtie_top top tie vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 140 kOhm at ss_cold on 270 fF

* Tie of p to vref in SOC, S and T
* p's tie opens at the start of the gap before EOC. Its channel charge would stay on p and
* reach the summing node with every code but zero, so a dummy of half its channel on p turns on
* as it opens.
xnptien1 ptie_n psoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnptien2 ptie_n ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnptien3 ptie_n pt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnptiep1 ptie_n psoc nptie_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
xnptiep2 nptie_1 ps nptie_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnptiep3 nptie_2 pt vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiptien ptie ptie_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiptiep ptie ptie_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xidumn pdum ptie vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follows the tie's own gate, so the dummy turns on after the tie is off
xidump pdum ptie vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtie_p p ptie vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ p settles on about 70 fF over the S and T slots
xdummy_p p pdum p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the tie, takes up the half of its channel that lands on p

* Summing-node switch, closed in EOC when the code is not zero
xinpeocn peoc_n peoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinpeocp peoc_n peoc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnenn1 en_n pos vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnenn2 en_n neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnenp1 en_n pos nen_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnenp2 nen_1 neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xngn1 g peoc_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slow opening of the NMOS half
xngn2 g en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xngp1 g peoc_n ng_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xngp2 ng_1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xingn g_n g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xingp g_n g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slow opening of the PMOS half
xsw_sumn p g vsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its channel charge is what a code other than zero adds
xsw_sump p g_n vsum vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, about 60 kOhm at ss_cold on 70 fF

* Frame state, set by peoc and cleared by psoc
* The bottom plates return only at the next SOC, long after the summing-node switch has opened.
xnqn1 q psoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnqp1 q psoc nq_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnqp2 nq_1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnqbn1 qb peoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnqbp1 qb peoc nqb_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnqbp2 nqb_1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Plates low: positive code from EOC to SOC, negative code from SOC to EOC
xaseln1 sel_n pos nasel_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaseln2 nasel_1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaseln3 sel_n neg nasel_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaseln4 nasel_2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaselp1 nasel_3 pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaselp2 nasel_3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaselp3 sel_n neg nasel_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaselp4 sel_n qb nasel_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinseln sel sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinselp sel sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bottom-plate drivers, NAND of the bit and sel with vref as the high level
* A bit at 0 keeps its plate on vref, so code zero moves nothing. The PMOS pair sees only
* 0.9 V of gate drive, so it is lvt.
xdrv0p1 q0 m0 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 24 kOhm at ss_cold, 2 ns on bit 5
xdrv0p2 q0 sel vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv0n1 q0 m0 ndrv0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv0n2 ndrv0 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1p1 q1 m1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1p2 q1 sel vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1n1 q1 m1 ndrv1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1n2 ndrv1 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p1 q2 m2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p2 q2 sel vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2n1 q2 m2 ndrv2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2n2 ndrv2 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3p1 q3 m3 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3p2 q3 sel vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3n1 q3 m3 ndrv3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3n2 ndrv3 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv4p1 q4 m4 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv4p2 q4 sel vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv4n1 q4 m4 ndrv4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv4n2 ndrv4 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv5p1 q5 m5 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv5p2 q5 sel vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv5n1 q5 m5 ndrv5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv5n2 ndrv5 sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends offset_trim
