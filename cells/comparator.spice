* Auto-zeroed comparator

.subckt comparator vdd vss vin vref smp az clk en out ib

* Control inverters
xensn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xensp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xsmpn smp_b smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives a 1 um gate
xsmpp smp_b smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xazn az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xazp az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum

* Track and hold of vin
* The hold node leaks about 5 pA at ff_hot through the junctions on it, whatever vin is. At 1 pF
* that drooped 0.13 mV over 25 us, so the capacitor is 2 pF and the switches stay at 1 um.
xthn hold smp vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for injection and leakage
xthp hold smp_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xthn
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, droop at ff_hot

* Preamplifier input select
* While az is high both preamplifier gates sit on the held value.
xpvn pin az_b vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xpvp pin az vin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpvn
xphn pin az hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpvn
xphp pin az_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpvn

* Bias from the 10 uA sink, cut off by en
xpen vdd_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries 40 uA with little drop
xpref ib ib vdd_on vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 uA sink
xpmir nbias ib vdd_on vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xndio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xnoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the tail off when disabled
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1, 20 uA
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtail, second stage

* Preamplifier
xinp pa_n pin tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ weak inversion, gm near 0.3 mS
xinn pa_p hold tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ as xinp
xrln vdd_on pa_n vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 50 kOhm, gain near 15
xrlp vdd_on pa_p vss sky130_fd_pr__res_high_po_0p35 l=50 $ as xrln

* First output offset storage
* A single stage of gain near 10 left the latch offset at about 1.5 mV rms at the input (20
* seeds at tt, worst -3.7 mV), so a second stage with its own storage follows.
xccp pa_p yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against about 40 fF of second-stage gate
xccn pa_n yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xccp
xazyp yp az vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched pair, injection cancels differentially
xazypp yp az_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xazyp
xazyn yn az vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xazyp
xazynp yn az_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xazyp

* Second preamplifier stage
xin2p pb_n yp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ as xinp, inputs parked at vref
xin2n pb_p yn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ as xin2p
xrl2n vdd_on pb_n vss sky130_fd_pr__res_high_po_0p35 l=50 $ as xrln
xrl2p vdd_on pb_p vss sky130_fd_pr__res_high_po_0p35 l=50 $ as xrln

* Second output offset storage
xcc2p pb_p xp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against about 10 fF of latch input
xcc2n pb_n xn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xcc2p

* Kickback absorbers
* The latch input pair kicks xp and xn by about 100 mV when clk rises. Without these caps that
* common-mode step reached the preamplifier outputs through unequal impedances and left about
* +1.25 mV of offset.
xkbp xp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, keeps 80% of the coupled signal
xkbn xn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xkbp
xazpn xp az vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched pair, injection cancels differentially
xazpp xp az_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xazpn
xaznn xn az vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xazpn
xaznp xn az_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xazpn

* Gate the latch clock with en
xcgn1 clkg_n clk cg_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand stack
xcgn2 cg_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcgp1 clkg_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcgp2 clkg_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcgin clkg clkg_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail and precharge
xcgip clkg clkg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcgin

* StrongARM latch
xsat sat clkg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
xsa1 dp xp sat vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, longer for matching
xsa2 dn xn sat vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsa1
xsa3 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
xsa4 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsa3
xsa5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
xsa6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsa5
xsa7 op clkg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge
xsa8 on clkg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xsa7
xsa9 dp clkg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xsa7
xsa10 dn clkg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xsa7

* Latch output buffers
* Each latch output drives one inverter of its own, so both see the same load whatever the SR
* latch holds. With the NAND latch on op and on directly, the unequal load moved the trip point
* by about +1.25 mV.
xbpn opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on op
xbpp opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xbpn
xbnn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xbpn
xbnp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xbpn

* SR latch
* Both buffered outputs rest low, so the NOR pair keeps the last decision until the next clock.
xsrn1 q onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
xsrn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrp1 sr_1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsrp2 q qb sr_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsrn3 qb opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
xsrn4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrp3 sr_2 opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsrp4 qb q sr_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Output driver
xoutn out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one logic input
xoutp out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xoutn

.ends comparator
