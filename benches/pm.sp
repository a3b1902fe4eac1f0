* OTA loop phase margin

* Integrator 1 with its loads
.subckt integ1 vdd vss vref k0 k1 k2 rst rstb s sb e eb params: mv=0 mi=0
xbias vdd vss ib vdd vdd bias
xota vdd vss vref sum x ib ota
vz x y dc 0 ac {mv}
iz 0 x dc 0 ac {mi}
xarray sum y k0 k1 k2 rst rstb vdd vss intcap

* Set the dc point through a path that vanishes above 1 kHz
ldc y sum 1e6

* Wire estimates, 0.3 pF on the output and 50 fF on the summing node
xwo y vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xws sum vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Sampling C1a loads
xns1 y s c1a1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps1 y sb c1a1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1a1 c1a1 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xns2 y s c1a2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 y sb c1a2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1a2 c1a2 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Branch C1b on the summing node at EOC
xne1 sum e c1b1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpe1 sum eb c1b1 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1b1 c1b1 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xne2 sum e c1b2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpe2 sum eb c1b2 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1b2 c1b2 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xne3 sum e c1b3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpe3 sum eb c1b3 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1b3 c1b3 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends

* Integrator 2 with its loads
.subckt integ2 vdd vss vref k0 k1 k2 rst rstb s sb e eb params: mv=0 mi=0
xbias vdd vss ib vdd vdd bias
xota vdd vss vref sum x ib ota
vz x y dc 0 ac {mv}
iz 0 x dc 0 ac {mi}
xarray sum y k0 k1 k2 rst rstb vdd vss intcap

* Set the dc point through a path that vanishes above 1 kHz
ldc y sum 1e6

* Wire estimates, 0.3 pF on the output and 50 fF on the summing node
xwo y vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xws sum vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Sampling C1a loads
xns1 y s c1a1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps1 y sb c1a1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1a1 c1a1 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xns2 y s c1a2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 y sb c1a2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc1a2 c1a2 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Comparator track-and-hold input
xnh y s hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph y sb hold vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold hold vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Branch C1b on the summing node at EOC
xne1 sum e c1b1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpe1 sum eb c1b1 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1b1 c1b1 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xne2 sum e c1b2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpe2 sum eb c1b2 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1b2 c1b2 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xne3 sum e c1b3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpe3 sum eb c1b3 vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1b3 c1b3 vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Unswitched I capacitor
xci sum vref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends

vdd vdd 0 {vdd}
vref vref 0 {vref}
vhi hi 0 {vdd}
vlo lo 0 0

* Cases: integrator, mode, array code; a injects voltage, b injects current
xi1hold0a vdd 0 vref lo lo lo lo hi lo hi lo hi integ1 mv=1 mi=0
xi1hold0b vdd 0 vref lo lo lo lo hi lo hi lo hi integ1 mv=0 mi=1
xi1hold7a vdd 0 vref hi hi hi lo hi lo hi lo hi integ1 mv=1 mi=0
xi1hold7b vdd 0 vref hi hi hi lo hi lo hi lo hi integ1 mv=0 mi=1
xi1sample0a vdd 0 vref lo lo lo lo hi hi lo lo hi integ1 mv=1 mi=0
xi1sample0b vdd 0 vref lo lo lo lo hi hi lo lo hi integ1 mv=0 mi=1
xi1sample7a vdd 0 vref hi hi hi lo hi hi lo lo hi integ1 mv=1 mi=0
xi1sample7b vdd 0 vref hi hi hi lo hi hi lo lo hi integ1 mv=0 mi=1
xi1eoc0a vdd 0 vref lo lo lo lo hi lo hi hi lo integ1 mv=1 mi=0
xi1eoc0b vdd 0 vref lo lo lo lo hi lo hi hi lo integ1 mv=0 mi=1
xi1eoc7a vdd 0 vref hi hi hi lo hi lo hi hi lo integ1 mv=1 mi=0
xi1eoc7b vdd 0 vref hi hi hi lo hi lo hi hi lo integ1 mv=0 mi=1
xi1reset0a vdd 0 vref lo lo lo hi lo lo hi lo hi integ1 mv=1 mi=0
xi1reset0b vdd 0 vref lo lo lo hi lo lo hi lo hi integ1 mv=0 mi=1
xi1reset7a vdd 0 vref hi hi hi hi lo lo hi lo hi integ1 mv=1 mi=0
xi1reset7b vdd 0 vref hi hi hi hi lo lo hi lo hi integ1 mv=0 mi=1
xi2hold0a vdd 0 vref lo lo lo lo hi lo hi lo hi integ2 mv=1 mi=0
xi2hold0b vdd 0 vref lo lo lo lo hi lo hi lo hi integ2 mv=0 mi=1
xi2hold7a vdd 0 vref hi hi hi lo hi lo hi lo hi integ2 mv=1 mi=0
xi2hold7b vdd 0 vref hi hi hi lo hi lo hi lo hi integ2 mv=0 mi=1
xi2sample0a vdd 0 vref lo lo lo lo hi hi lo lo hi integ2 mv=1 mi=0
xi2sample0b vdd 0 vref lo lo lo lo hi hi lo lo hi integ2 mv=0 mi=1
xi2sample7a vdd 0 vref hi hi hi lo hi hi lo lo hi integ2 mv=1 mi=0
xi2sample7b vdd 0 vref hi hi hi lo hi hi lo lo hi integ2 mv=0 mi=1
xi2eoc0a vdd 0 vref lo lo lo lo hi lo hi hi lo integ2 mv=1 mi=0
xi2eoc0b vdd 0 vref lo lo lo lo hi lo hi hi lo integ2 mv=0 mi=1
xi2eoc7a vdd 0 vref hi hi hi lo hi lo hi hi lo integ2 mv=1 mi=0
xi2eoc7b vdd 0 vref hi hi hi lo hi lo hi hi lo integ2 mv=0 mi=1
xi2reset0a vdd 0 vref lo lo lo hi lo lo hi lo hi integ2 mv=1 mi=0
xi2reset0b vdd 0 vref lo lo lo hi lo lo hi lo hi integ2 mv=0 mi=1
xi2reset7a vdd 0 vref hi hi hi hi lo lo hi lo hi integ2 mv=1 mi=0
xi2reset7b vdd 0 vref hi hi hi hi lo lo hi lo hi integ2 mv=0 mi=1

.control
set num_threads=1
save xi1hold0a.x xi1hold0a.y v.xi1hold0b.vz#branch
save xi1hold7a.x xi1hold7a.y v.xi1hold7b.vz#branch
save xi1sample0a.x xi1sample0a.y v.xi1sample0b.vz#branch
save xi1sample7a.x xi1sample7a.y v.xi1sample7b.vz#branch
save xi1eoc0a.x xi1eoc0a.y v.xi1eoc0b.vz#branch
save xi1eoc7a.x xi1eoc7a.y v.xi1eoc7b.vz#branch
save xi1reset0a.x xi1reset0a.y v.xi1reset0b.vz#branch
save xi1reset7a.x xi1reset7a.y v.xi1reset7b.vz#branch
save xi2hold0a.x xi2hold0a.y v.xi2hold0b.vz#branch
save xi2hold7a.x xi2hold7a.y v.xi2hold7b.vz#branch
save xi2sample0a.x xi2sample0a.y v.xi2sample0b.vz#branch
save xi2sample7a.x xi2sample7a.y v.xi2sample7b.vz#branch
save xi2eoc0a.x xi2eoc0a.y v.xi2eoc0b.vz#branch
save xi2eoc7a.x xi2eoc7a.y v.xi2eoc7b.vz#branch
save xi2reset0a.x xi2reset0a.y v.xi2reset0b.vz#branch
save xi2reset7a.x xi2reset7a.y v.xi2reset7b.vz#branch
ac dec 40 1e3 1e10

* Combine the voltage and current injections (Tian)
let tv = -v(xi1hold0a.x)/v(xi1hold0a.y)
let iy = i(v.xi1hold0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1hold0 when tdb=0
meas ac p_i1hold0 find tph at=f_i1hold0
let int1_hold_code0_deg = 180 + p_i1hold0
let int1_hold_code0_ugf_mhz = f_i1hold0/1e6
print int1_hold_code0_deg int1_hold_code0_ugf_mhz

let tv = -v(xi1hold7a.x)/v(xi1hold7a.y)
let iy = i(v.xi1hold7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1hold7 when tdb=0
meas ac p_i1hold7 find tph at=f_i1hold7
let int1_hold_code7_deg = 180 + p_i1hold7
let int1_hold_code7_ugf_mhz = f_i1hold7/1e6
print int1_hold_code7_deg int1_hold_code7_ugf_mhz

let tv = -v(xi1sample0a.x)/v(xi1sample0a.y)
let iy = i(v.xi1sample0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1sample0 when tdb=0
meas ac p_i1sample0 find tph at=f_i1sample0
let int1_sample_code0_deg = 180 + p_i1sample0
let int1_sample_code0_ugf_mhz = f_i1sample0/1e6
print int1_sample_code0_deg int1_sample_code0_ugf_mhz

let tv = -v(xi1sample7a.x)/v(xi1sample7a.y)
let iy = i(v.xi1sample7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1sample7 when tdb=0
meas ac p_i1sample7 find tph at=f_i1sample7
let int1_sample_code7_deg = 180 + p_i1sample7
let int1_sample_code7_ugf_mhz = f_i1sample7/1e6
print int1_sample_code7_deg int1_sample_code7_ugf_mhz

let tv = -v(xi1eoc0a.x)/v(xi1eoc0a.y)
let iy = i(v.xi1eoc0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1eoc0 when tdb=0
meas ac p_i1eoc0 find tph at=f_i1eoc0
let int1_eoc_code0_deg = 180 + p_i1eoc0
let int1_eoc_code0_ugf_mhz = f_i1eoc0/1e6
print int1_eoc_code0_deg int1_eoc_code0_ugf_mhz

let tv = -v(xi1eoc7a.x)/v(xi1eoc7a.y)
let iy = i(v.xi1eoc7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1eoc7 when tdb=0
meas ac p_i1eoc7 find tph at=f_i1eoc7
let int1_eoc_code7_deg = 180 + p_i1eoc7
let int1_eoc_code7_ugf_mhz = f_i1eoc7/1e6
print int1_eoc_code7_deg int1_eoc_code7_ugf_mhz

let tv = -v(xi1reset0a.x)/v(xi1reset0a.y)
let iy = i(v.xi1reset0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1reset0 when tdb=0
meas ac p_i1reset0 find tph at=f_i1reset0
let int1_reset_code0_deg = 180 + p_i1reset0
let int1_reset_code0_ugf_mhz = f_i1reset0/1e6
print int1_reset_code0_deg int1_reset_code0_ugf_mhz

let tv = -v(xi1reset7a.x)/v(xi1reset7a.y)
let iy = i(v.xi1reset7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i1reset7 when tdb=0
meas ac p_i1reset7 find tph at=f_i1reset7
let int1_reset_code7_deg = 180 + p_i1reset7
let int1_reset_code7_ugf_mhz = f_i1reset7/1e6
print int1_reset_code7_deg int1_reset_code7_ugf_mhz

let tv = -v(xi2hold0a.x)/v(xi2hold0a.y)
let iy = i(v.xi2hold0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2hold0 when tdb=0
meas ac p_i2hold0 find tph at=f_i2hold0
let int2_hold_code0_deg = 180 + p_i2hold0
let int2_hold_code0_ugf_mhz = f_i2hold0/1e6
print int2_hold_code0_deg int2_hold_code0_ugf_mhz

let tv = -v(xi2hold7a.x)/v(xi2hold7a.y)
let iy = i(v.xi2hold7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2hold7 when tdb=0
meas ac p_i2hold7 find tph at=f_i2hold7
let int2_hold_code7_deg = 180 + p_i2hold7
let int2_hold_code7_ugf_mhz = f_i2hold7/1e6
print int2_hold_code7_deg int2_hold_code7_ugf_mhz

let tv = -v(xi2sample0a.x)/v(xi2sample0a.y)
let iy = i(v.xi2sample0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2sample0 when tdb=0
meas ac p_i2sample0 find tph at=f_i2sample0
let int2_sample_code0_deg = 180 + p_i2sample0
let int2_sample_code0_ugf_mhz = f_i2sample0/1e6
print int2_sample_code0_deg int2_sample_code0_ugf_mhz

let tv = -v(xi2sample7a.x)/v(xi2sample7a.y)
let iy = i(v.xi2sample7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2sample7 when tdb=0
meas ac p_i2sample7 find tph at=f_i2sample7
let int2_sample_code7_deg = 180 + p_i2sample7
let int2_sample_code7_ugf_mhz = f_i2sample7/1e6
print int2_sample_code7_deg int2_sample_code7_ugf_mhz

let tv = -v(xi2eoc0a.x)/v(xi2eoc0a.y)
let iy = i(v.xi2eoc0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2eoc0 when tdb=0
meas ac p_i2eoc0 find tph at=f_i2eoc0
let int2_eoc_code0_deg = 180 + p_i2eoc0
let int2_eoc_code0_ugf_mhz = f_i2eoc0/1e6
print int2_eoc_code0_deg int2_eoc_code0_ugf_mhz

let tv = -v(xi2eoc7a.x)/v(xi2eoc7a.y)
let iy = i(v.xi2eoc7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2eoc7 when tdb=0
meas ac p_i2eoc7 find tph at=f_i2eoc7
let int2_eoc_code7_deg = 180 + p_i2eoc7
let int2_eoc_code7_ugf_mhz = f_i2eoc7/1e6
print int2_eoc_code7_deg int2_eoc_code7_ugf_mhz

let tv = -v(xi2reset0a.x)/v(xi2reset0a.y)
let iy = i(v.xi2reset0b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2reset0 when tdb=0
meas ac p_i2reset0 find tph at=f_i2reset0
let int2_reset_code0_deg = 180 + p_i2reset0
let int2_reset_code0_ugf_mhz = f_i2reset0/1e6
print int2_reset_code0_deg int2_reset_code0_ugf_mhz

let tv = -v(xi2reset7a.x)/v(xi2reset7a.y)
let iy = i(v.xi2reset7b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac f_i2reset7 when tdb=0
meas ac p_i2reset7 find tph at=f_i2reset7
let int2_reset_code7_deg = 180 + p_i2reset7
let int2_reset_code7_ugf_mhz = f_i2reset7/1e6
print int2_reset_code7_deg int2_reset_code7_ugf_mhz

* Report the worst case
let phase_margin_deg = int1_hold_code0_deg
if int1_hold_code7_deg < phase_margin_deg
  let phase_margin_deg = int1_hold_code7_deg
end
if int1_sample_code0_deg < phase_margin_deg
  let phase_margin_deg = int1_sample_code0_deg
end
if int1_sample_code7_deg < phase_margin_deg
  let phase_margin_deg = int1_sample_code7_deg
end
if int1_eoc_code0_deg < phase_margin_deg
  let phase_margin_deg = int1_eoc_code0_deg
end
if int1_eoc_code7_deg < phase_margin_deg
  let phase_margin_deg = int1_eoc_code7_deg
end
if int1_reset_code0_deg < phase_margin_deg
  let phase_margin_deg = int1_reset_code0_deg
end
if int1_reset_code7_deg < phase_margin_deg
  let phase_margin_deg = int1_reset_code7_deg
end
if int2_hold_code0_deg < phase_margin_deg
  let phase_margin_deg = int2_hold_code0_deg
end
if int2_hold_code7_deg < phase_margin_deg
  let phase_margin_deg = int2_hold_code7_deg
end
if int2_sample_code0_deg < phase_margin_deg
  let phase_margin_deg = int2_sample_code0_deg
end
if int2_sample_code7_deg < phase_margin_deg
  let phase_margin_deg = int2_sample_code7_deg
end
if int2_eoc_code0_deg < phase_margin_deg
  let phase_margin_deg = int2_eoc_code0_deg
end
if int2_eoc_code7_deg < phase_margin_deg
  let phase_margin_deg = int2_eoc_code7_deg
end
if int2_reset_code0_deg < phase_margin_deg
  let phase_margin_deg = int2_reset_code0_deg
end
if int2_reset_code7_deg < phase_margin_deg
  let phase_margin_deg = int2_reset_code7_deg
end
print phase_margin_deg
.endc
.end
