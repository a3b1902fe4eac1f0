* Programmable branch

.subckt branch vin vsum vref vcal ps pt psoc peoc bit neg cal en t0 t1 t2 t3 vdd vss

* C1a and C1b with the binary trim on C1b
xc1a a1 a2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xc1b b1 b2 sky130_fd_pr__cap_mim_m3_1 w=21.94 l=21.94 $ 976 fF, so that code 8 adds the missing 24 fF
xtrim0 b1 x0 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 $ 3 fF, one trim step
xtrim1 b1 x1 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 6 fF
xtrim2 b1 x2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF
xtrim3 b1 x3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31 $ 24 fF

* Trim switches
* An unselected trim capacitor floats in series with its switch junctions, which leaves about 0.5 fF on b1.
xtrinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xtrinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xtrinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsw_trim0n x0 t0 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, 24 fF settles in under 2 ns
xsw_trim0p x0 t0b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, 24 fF settles in under 2 ns
xsw_trim1n x1 t1 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim1p x1 t1b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim2n x2 t2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim2p x2 t2b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim3n x3 t3 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim3p x3 t3b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Static mode decode
xinvnegn negb neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xinvnegp negb neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xinvcaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndposn1 pos_n en ndpos_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndposn2 ndpos_1 negb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndposp1 pos_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndposp2 pos_n negb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvposn pos pos_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvposp pos pos_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndnegn1 negen_n en ndneg_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndnegn2 ndneg_1 neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndnegp1 negen_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndnegp2 negen_n neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvnegenn negen negen_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvnegenp negen negen_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndinn1 usein_n en ndin_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndinn2 ndin_1 calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndinp1 usein_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndinp2 usein_n calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvinn usein usein_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvinp usein usein_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndcaln1 usecal_n en ndcal_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndcaln2 ndcal_1 cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndcalp1 usecal_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndcalp2 usecal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvusecaln usecal usecal_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvusecalp usecal usecal_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Gate the phases with en
* Every phase enters through a gate that en holds, so an idle branch keeps all its internal nodes still.
xndbitn1 bitb bit ndbit_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one input load per phase line
xndbitn2 ndbit_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbitp1 bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one input load per phase line
xndbitp2 bitb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsocn1 psoc_n psoc ndpsoc_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsocn2 ndpsoc_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsocp1 psoc_n psoc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsocp2 psoc_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsn1 ps_n ps ndps_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsn2 ndps_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsp1 ps_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndpsp2 ps_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndptn1 pt_n pt ndpt_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndptn2 ndpt_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndptp1 pt_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndptp2 pt_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbusyn1 busy psoc_n ndbusy_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbusyn2 ndbusy_1 ps_n ndbusy_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbusyn3 ndbusy_2 pt_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbusyp1 busy psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbusyp2 busy ps_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbusyp3 busy pt_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvbusyn busy_n busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvbusyp busy_n busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Stretch ps for the a1 switches
* a1 lets go about 0.4 ns after the other plate switches so that its injection cannot reach C1b in the
* negative network. The stretch must stay shorter than the blanking gap.
xdlyps1n ps_d1 ps_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xdlyps1p ps_d1 ps_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xdlyps2n ps_nd ps_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L = 0.5 um sets the stretch
xdlyps2p ps_nd ps_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L = 0.5 um sets the stretch
xndpsxn1 ps_x ps_n ndpsx_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ feeds three switch decoders
xndpsxn2 ndpsx_1 ps_nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndpsxp1 ps_x ps_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ feeds three switch decoders
xndpsxp2 ps_x ps_nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* a1 to vin in S
xnda1inn1 a1in_n ps_x nda1in_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xnda1inn2 nda1in_1 bit nda1in_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda1inn3 nda1in_2 usein vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda1inp1 a1in_n ps_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xnda1inp2 a1in_n bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda1inp3 a1in_n usein vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinva1inn a1in a1in_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 30 um NMOS gate
xinva1inp a1in a1in_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 30 um NMOS gate
xsw_a1inn a1 a1in vin vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53 $ S switch, 1.7 kOhm at ss_cold, equal n and p gate areas
xsw_a1inp a1 a1in_n vin vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.513 as=2.513 pd=9.83 ps=9.83 $ S switch, 1.7 kOhm at ss_cold, equal n and p gate areas

* a1 to vcal in S
xnda1caln1 a1cal_n ps_x nda1cal_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xnda1caln2 nda1cal_1 bit nda1cal_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda1caln3 nda1cal_2 usecal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda1calp1 a1cal_n ps_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xnda1calp2 a1cal_n bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda1calp3 a1cal_n usecal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinva1caln a1cal a1cal_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 30 um NMOS gate
xinva1calp a1cal a1cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 30 um NMOS gate
xsw_a1caln a1 a1cal vcal vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53 $ S switch
xsw_a1calp a1 a1cal_n vcal vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.513 as=2.513 pd=9.83 ps=9.83 $ S switch

* a1 to vref
xndzeron1 zero_n ps_x ndzero_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndzeron2 ndzero_1 bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndzerop1 zero_n ps_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndzerop2 zero_n bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndtnegn1 tneg_n pt ndtneg_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndtnegn2 ndtneg_1 negen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndtnegp1 tneg_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndtnegp2 tneg_n negen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnda1refn1 a1ref en nda1ref_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four-high stack, drives the 30 um NMOS gate
xnda1refn2 nda1ref_1 psoc_n nda1ref_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnda1refn3 nda1ref_2 zero_n nda1ref_3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnda1refn4 nda1ref_3 tneg_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnda1refp1 a1ref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four-high stack, drives the 30 um NMOS gate
xnda1refp2 a1ref psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda1refp3 a1ref zero_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda1refp4 a1ref tneg_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinva1refn a1ref_n a1ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xinva1refp a1ref_n a1ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 13 um PMOS gate
xsw_a1refn a1 a1ref vref vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53 $ S and T switch
xsw_a1refp a1 a1ref_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.513 as=2.513 pd=9.83 ps=9.83 $ S and T switch

* a1 to b1 in positive T
xndtposn1 tpos_n pt ndtpos_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 4.7 um PMOS gate
xndtposn2 ndtpos_1 pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndtposp1 tpos_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 4.7 um PMOS gate
xndtposp2 tpos_n pos vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvtposn tpos tpos_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the 11 um NMOS gate
xinvtposp tpos tpos_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 11 um NMOS gate
xsw_a1b1n a1 tpos b1 vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=8.49 ps=8.49 $ T switch, 4.8 kOhm at ss_cold, equal gate areas
xsw_a1b1p a1 tpos_n b1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ T switch, 4.8 kOhm at ss_cold, equal gate areas

* a2 to vref
xnda2refn1 a2ref negen nda2ref_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 30 um NMOS gate
xnda2refn2 nda2ref_1 psoc_n nda2ref_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnda2refn3 nda2ref_2 pt_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnda2refp1 a2ref negen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 30 um NMOS gate
xnda2refp2 a2ref psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda2refp3 a2ref pt_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinva2refn a2ref_n a2ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xinva2refp a2ref_n a2ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 13 um PMOS gate
xsw_a2refn a2 a2ref vref vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53 $ S switch in series with a1
xsw_a2refp a2 a2ref_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.513 as=2.513 pd=9.83 ps=9.83 $ S switch in series with a1

* a2 to b1 in negative S
xndsnegn1 sneg_n ps ndsneg_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xndsnegn2 ndsneg_1 negen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndsnegp1 sneg_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um PMOS gate
xndsnegp2 sneg_n negen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvsnegn sneg sneg_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 30 um NMOS gate
xinvsnegp sneg sneg_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 30 um NMOS gate
xsw_a2b1n a2 sneg b1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53 $ S switch of the series network
xsw_a2b1p a2 sneg_n b1 vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.513 as=2.513 pd=9.83 ps=9.83 $ S switch of the series network

* Summing-node switches at EOC
xndeocposn1 eocpos_n peoc ndeocpos_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 32 um PMOS gate
xndeocposn2 ndeocpos_1 pos vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndeocposp1 eocpos_n peoc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 32 um PMOS gate
xndeocposp2 eocpos_n pos vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinveocposn eocpos eocpos_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 32 um NMOS gate
xinveocposp eocpos eocpos_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 32 um NMOS gate
xndeocnegn1 eocneg_n peoc ndeocneg_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndeocnegn2 ndeocneg_1 negen vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndeocnegp1 eocneg_n peoc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndeocnegp2 eocneg_n negen vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinveocnegn eocneg eocneg_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinveocnegp eocneg eocneg_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw_b2sumn b2 eocpos vsum vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch, 1 kOhm at most
xsw_b2sump b2 eocpos_n vsum vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch, 1 kOhm at most
xsw_b1sumn b1 eocneg vsum vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch
xsw_b1sump b1 eocneg_n vsum vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch

* b1 to vref
xndb1refn1 b1ref en ndb1ref_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 32 um NMOS gate
xndb1refn2 ndb1ref_1 psoc_n ndb1ref_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb1refn3 ndb1ref_2 eocpos_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb1refp1 b1ref en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 32 um NMOS gate
xndb1refp2 b1ref psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xndb1refp3 b1ref eocpos_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinvb1refn b1ref_n b1ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 32 um PMOS gate
xinvb1refp b1ref_n b1ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the 32 um PMOS gate
xsw_b1refn b1 b1ref vref vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch
xsw_b1refp b1 b1ref_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch

* b2 to vref
* The negative network never lets b2 float, so it keeps b2 at vref throughout.
xndb2refn1 b2ref en ndb2ref_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 32 um NMOS gate
xndb2refn2 ndb2ref_1 busy_n ndb2ref_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb2refn3 ndb2ref_2 negen_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb2refp1 b2ref en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the 32 um NMOS gate
xndb2refp2 b2ref busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xndb2refp3 b2ref negen_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinvb2refn b2ref_n b2ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 32 um PMOS gate
xinvb2refp b2ref_n b2ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the 32 um PMOS gate
xsw_b2refn b2 b2ref vref vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch
xsw_b2refp b2 b2ref_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch

* Balance the plate junctions
* Off switches load a1 and a2 up to the junctions that b1 carries, so both networks divide charge in halves.
xdummy_a1n a1 vss vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ brings a1 to the NMOS and PMOS widths on b1
xdummy_a1p a1 vdd vref vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=0.35 nf=8 ad=6.199 as=6.199 pd=23.98 ps=23.98 $ brings a1 to the NMOS and PMOS widths on b1
xdummy_a2n a2 vss vref vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ brings a2 to the NMOS and PMOS widths on b1, less 22 fF found in simulation
xdummy_a2p a2 vdd vref vdd sky130_fd_pr__pfet_01v8_lvt w=46 l=0.35 nf=10 ad=7.337 as=7.337 pd=28.49 ps=28.49 $ brings a2 to the NMOS and PMOS widths on b1, less 22 fF found in simulation

.ends branch
