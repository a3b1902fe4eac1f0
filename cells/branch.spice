* Programmable branch

.subckt branch vin vsum vref vcal ps pt psoc peoc bit pos neg cal t0 t1 t2 t3 vdd vss

* C1a and C1b with the binary trim on C1b
* Four interleaved units each, sized for the area and perimeter capacitance of one 22.2 um and
* one 21.94 um plate
xc1a0 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=11.005 l=11.005 $ 1 pF in all
xc1a1 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=11.005 l=11.005
xc1a2 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=11.005 l=11.005
xc1a3 a1 a2 sky130_fd_pr__cap_mim_m3_1 w=11.005 l=11.005
xc1b0 b1 b2 sky130_fd_pr__cap_mim_m3_1 w=10.875 l=10.875 $ 976 fF in all, so that code 8 adds the missing 24 fF
xc1b1 b1 b2 sky130_fd_pr__cap_mim_m3_1 w=10.875 l=10.875
xc1b2 b1 b2 sky130_fd_pr__cap_mim_m3_1 w=10.875 l=10.875
xc1b3 b1 b2 sky130_fd_pr__cap_mim_m3_1 w=10.875 l=10.875
xtrim0 b1 x0 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 $ 3 fF, one trim step
xtrim1 b1 x1 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 6 fF
xtrim2 b1 x2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF
xtrim3 b1 x3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31 $ 24 fF

* Trim switches
* b2 sits at vref or on the summing node, so a lone NMOS passes it at every corner.
xsw_trim0 x0 t0 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 24 fF settles in under 2 ns
xsw_trim1 x1 t1 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim2 x2 t2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_trim3 x3 t3 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input select, static
xinvcaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xinvcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsw_inn src calb vin vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=9.135 as=10.44 pd=64.26 ps=73.08 $ in series with the S switch, so twice its width
xsw_inp src cal vin vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=6 ad=4.03 as=4.524 pd=28.34 ps=31.68
xsw_caln src cal vcal vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=9.135 as=10.44 pd=64.26 ps=73.08
xsw_calp src calb vcal vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=6 ad=4.03 as=4.524 pd=28.34 ps=31.68

* Invert psoc, pt and bit
xinvpsocn psoc_n psoc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvpsocp psoc_n psoc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvptn pt_n pt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvptp pt_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvbitn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvbitp bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* S sample gate, ps and bit
* The controller holds bit low in an idle branch.
xndsn1 samp_n ps nds_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xndsn2 nds_1 bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndsp1 samp_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndsp2 samp_n bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvsn samp samp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the S switch gates, about 60 fF
xinvsp samp samp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T share gate, positive
xndtn1 tpos_n pt ndt_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndtn2 ndt_1 pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndtp1 tpos_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the T switch PMOS opens after the b2 tie
xndtp2 tpos_n pos vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvtn tpos tpos_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the NMOS half opens after the b2 tie
xinvtp tpos tpos_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* S series gate, negative
xndsgn1 sneg_n ps ndsg_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndsgn2 ndsg_1 neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndsgp1 sneg_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, delays the series switch PMOS against the b2 tie
xndsgp2 sneg_n neg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvsgn sneg sneg_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, delays the NMOS half against the b2 tie
xinvsgp sneg sneg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EOC gates, one for each sign
xndepn1 eocpos_n peoc ndep_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndepn2 ndep_1 pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndepp1 eocpos_n peoc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndepp2 eocpos_n pos vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvepn eocpos eocpos_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvepp eocpos eocpos_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndenn1 eocneg_n peoc nden_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndenn2 nden_1 neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndenp1 eocneg_n peoc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndenp2 eocneg_n neg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvenn eocneg eocneg_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvenp eocneg eocneg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference ties
* Each tie turns on and off with a phase edge, never with the opposite switch's gate, so the
* blanking gap keeps every tie and signal switch of one plate apart.
* a1 to vref in SOC, in S when the bit is 0, and in negative T
xndxn1 xr_n ps ndx_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndxn2 ndx_1 bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndxp1 xr_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndxp2 xr_n bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndyn1 yr_n pt ndy_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndyn2 ndy_1 neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndyp1 yr_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndyp2 yr_n neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnda1n1 a1ref psoc_n nda1_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda1n2 nda1_1 xr_n nda1_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda1n3 nda1_2 yr_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda1p1 a1ref psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda1p2 a1ref xr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda1p3 a1ref yr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a2 to vref in SOC, in T, and in positive S
xndzn1 zr_n ps ndz_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndzn2 ndz_1 pos vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndzp1 zr_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndzp2 zr_n pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnda2n1 a2ref psoc_n nda2_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda2n2 nda2_1 pt_n nda2_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda2n3 nda2_2 zr_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda2p1 a2ref psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda2p2 a2ref pt_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnda2p3 a2ref zr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* b1 to vref in SOC and in positive EOC
xndb1n1 b1ref psoc_n ndb1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndb1n2 ndb1_1 eocpos_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndb1p1 b1ref psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndb1p2 b1ref eocpos_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* b2 tie, on during every phase except positive EOC
* b2 is released in every blanking gap, on the same edge as the S and T switches. This holds
* C1b's charge while those switches release their signal-dependent channel charge.
xinvpsn ps_n ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvpsp ps_n ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndb2n1 b2tie psoc_n ndb2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide stack, so the tie opens early
xndb2n2 ndb2_1 ps_n ndb2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndb2n3 ndb2_2 pt_n ndb2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndb2n4 ndb2_3 eocneg_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndb2p1 b2tie psoc_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the closing edge is not critical
xndb2p2 b2tie ps_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndb2p3 b2tie pt_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndb2p4 b2tie eocneg_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Signal switches
xsw_a1sn a1 samp src vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=19.53 ps=19.53 $ S switch, about 1.4 kOhm at 0.9 V at ss_cold
xsw_a1sp a1 samp_n src vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.513 as=2.513 pd=9.83 ps=9.83
xsw_a1b1n a1 tpos b1 vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=8.49 ps=8.49 $ T switch, under 5 kOhm at ss_cold
xsw_a1b1p a1 tpos_n b1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 ad=1.363 as=1.363 pd=9.98 ps=9.98
xsw_a2b1n a2 sneg b1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.7 as=2.7 pd=11.1 ps=11.1 $ S switch of the series network, half width to halve its release onto b1
xsw_a2b1p a2 sneg_n b1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=2 ad=1.35 as=1.35 pd=8.1 ps=8.1

* Reference and summing-node switches
* One plate of each sits near 0.9 V. A lone lvt NMOS is strong there at tt, but at ss_cold and
* 1.62 V it has only 0.72 V of gate drive and reaches about 7 kOhm for 20 um.
xsw_a1ref a1 a1ref vref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.45 as=1.45 pd=9.6 ps=9.6 $ bit-0 sample, narrow because its release sets the positive gain
xsw_a2ref a2 a2ref vref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=13.16 ps=13.16 $ in series with the S switch
xsw_b1ref b1 b1ref vref vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC path of the positive network
xsw_b2ref b2 b2tie vref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=13.16 ps=13.16 $ EOC path of the negative network
xsw_b1sum b1 eocneg vsum vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch
xsw_b2sum b2 eocpos vsum vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=20.61 ps=20.61 $ EOC switch

* Balance the plate parasitics
* The off and always-on devices below set the load of a1 against b1 (positive network) and of
* a2 against b1 (negative network). Their widths were set at tt for a 127 to 128 step of one LSB.
xdummy_a1 a1 vss vref vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=9 ad=7.09 as=7.09 pd=27.3 ps=27.3 $ off
xcap_a1 a1 vdd a1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.75 as=2.75 pd=11.5 ps=11.5 $ on, matches the EOC dummy on b1 in the positive network
xdummy_a2n a2 vss vref vss sky130_fd_pr__nfet_01v8_lvt w=85 l=0.15 nf=17 ad=13.43 as=13.43 pd=51.9 ps=51.9 $ off
xdummy_a2p a2 vdd vref vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ off
xcap_a2 a2 vdd a2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on, trims the negative 127 to 128 step

* EOC charge compensation
* These dummies sit on the plate side and are driven by the complement of the EOC switch gate.
* A dummy on the summing node would return its charge within the same conversion.
xdummy_b1sum b1 eocneg_n b1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.3 as=3.3 pd=13.6 ps=13.6 $ sets the negative offset, centred on the biquad's offset at tt
xdummy_b2sum b2 eocpos_n b2 vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=12.9 ps=12.9 $ a fifth of b2sum because b2 floats when b2sum closes, sets the positive offset

.ends branch
