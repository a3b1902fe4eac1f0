* Highpass I capacitor

.subckt icap vin vsum vref hold vdd vss

* Hold complement, static
xinvn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 0.2 pF of switch gates, no timing need
xinvp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xinvn

* I capacitor, the summing node on the top plate
xcap vsum ini sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, the geometry of the integrating unit so that i tracks it

* Input plate to vin while hold is low
* At 1.62 V and -40 C the NMOS carries the low end of 0.5 to 1.3 V and the PMOS the high end.
* Near 0.9 V the body effect leaves the NMOS little drive, so the PMOS is the wider half.
xpassn ini hold_b vin vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 $ carries 0.5 to 0.7 V
xpassp ini hold vin vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ about 1.2 kOhm at 0.9 V, ss_cold, the worst level

* Input plate to vref while hold is high
xholdn ini hold vref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ vref only, so the PMOS carries most
xholdp ini hold_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ as xpassp

.ends icap
