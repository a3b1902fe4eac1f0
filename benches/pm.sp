OTA loop phase margin in integrator feedback with the branch loads

* Blocks, which a configuration replaces by the cells that it lists
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/intcap.spice
.include ../cells/branch.spice
.include ../cells/icap.spice
.include ../cells/comparator.spice

* Integrator 1 with its loads
.subckt integ1 vdd vss vref k0 k1 k2 rst rstb ps peoc en bit params: mv=0 mi=0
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

* Branches A and F1 sample v1, and C, F1 and G dump into the summing node
* Branch A's own summing node is integrator 2's, a virtual ground at vref.
xbra y vref vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbrf1 y sum vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbrc vref sum vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbrg vref sum vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
.ends

* Integrator 2 with its loads
.subckt integ2 vdd vss vref k0 k1 k2 rst rstb ps peoc en bit params: mv=0 mi=0
xbias vdd vss ib vdd ibc bias
xota vdd vss vref sum x ib ota
vz x y dc 0 ac {mv}
iz 0 x dc 0 ac {mi}
xarray sum y k0 k1 k2 rst rstb vdd vss intcap

* Set the dc point through a path that vanishes above 1 kHz
ldc y sum 1e6

* Wire estimates, 0.3 pF on the output and 50 fF on the summing node
xwo y vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xws sum vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Branches C and F2 sample vout, and A, F2, H and J dump into the summing node
xbrc y vref vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbrf2 y sum vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbra vref sum vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbrh vref sum vref vss ps vss vss peoc bit en vss vss vss vss vss vdd vdd vss branch
xbrj vref sum vref vss ps vss vss peoc bit vss en vss vss vss vss vdd vdd vss branch

* I capacitor tied to vref, and the comparator tracking vout
xicap vref sum vref vdd vdd vss icap
xcmp vdd vss y vref vdd vss vss vdd cmpout ibc comparator
.ends

vdd vdd 0 {vdd}
vref vref 0 {vref}

* Static control levels, set for each case below
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vrst rst 0 0
vps ps 0 0
vpeoc peoc 0 0
ven en 0 0
vbit bit 0 0
vrstb rstb 0 {vdd}

* Each integrator twice: a injects voltage, b injects current
xi1a vdd 0 vref k0 k1 k2 rst rstb ps peoc en bit integ1 mv=1 mi=0
xi1b vdd 0 vref k0 k1 k2 rst rstb ps peoc en bit integ1 mv=0 mi=1
xi2a vdd 0 vref k0 k1 k2 rst rstb ps peoc en bit integ2 mv=1 mi=0
xi2b vdd 0 vref k0 k1 k2 rst rstb ps peoc en bit integ2 mv=0 mi=1

.control
set num_threads=1
* Shunt every node with 1 TOhm, because the idle branch plates float, and without it the
* operating point of every case falls back to source stepping.
option rshunt=1e12
save xi1a.x xi1a.y v.xi1b.vz#branch xi2a.x xi2a.y v.xi2b.vz#branch
let supply = @vdd[dc]
set worst = 1000

* Hold, array code 0
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vrst dc = 0
alter vps dc = 0
alter vpeoc dc = 0
alter ven dc = 0
alter vbit dc = 0
alter vrstb dc = $&supply
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_hold_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_hold_code0_deg = 180 + pc
end
let int1_hold_code0_ugf_mhz = fc/1e6
print int1_hold_code0_deg int1_hold_code0_ugf_mhz
let w = $worst
if int1_hold_code0_deg < w
  set worst = $&int1_hold_code0_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_hold_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_hold_code0_deg = 180 + pc
end
let int2_hold_code0_ugf_mhz = fc/1e6
print int2_hold_code0_deg int2_hold_code0_ugf_mhz
let w = $worst
if int2_hold_code0_deg < w
  set worst = $&int2_hold_code0_deg
end

* Hold, array code 7
alter vk0 dc = $&supply
alter vk1 dc = $&supply
alter vk2 dc = $&supply
alter vrst dc = 0
alter vps dc = 0
alter vpeoc dc = 0
alter ven dc = 0
alter vbit dc = 0
alter vrstb dc = $&supply
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_hold_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_hold_code7_deg = 180 + pc
end
let int1_hold_code7_ugf_mhz = fc/1e6
print int1_hold_code7_deg int1_hold_code7_ugf_mhz
let w = $worst
if int1_hold_code7_deg < w
  set worst = $&int1_hold_code7_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_hold_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_hold_code7_deg = 180 + pc
end
let int2_hold_code7_ugf_mhz = fc/1e6
print int2_hold_code7_deg int2_hold_code7_ugf_mhz
let w = $worst
if int2_hold_code7_deg < w
  set worst = $&int2_hold_code7_deg
end

* Sample, array code 0
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vrst dc = 0
alter vps dc = $&supply
alter vpeoc dc = 0
alter ven dc = $&supply
alter vbit dc = $&supply
alter vrstb dc = $&supply
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_sample_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_sample_code0_deg = 180 + pc
end
let int1_sample_code0_ugf_mhz = fc/1e6
print int1_sample_code0_deg int1_sample_code0_ugf_mhz
let w = $worst
if int1_sample_code0_deg < w
  set worst = $&int1_sample_code0_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_sample_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_sample_code0_deg = 180 + pc
end
let int2_sample_code0_ugf_mhz = fc/1e6
print int2_sample_code0_deg int2_sample_code0_ugf_mhz
let w = $worst
if int2_sample_code0_deg < w
  set worst = $&int2_sample_code0_deg
end

* Sample, array code 7
alter vk0 dc = $&supply
alter vk1 dc = $&supply
alter vk2 dc = $&supply
alter vrst dc = 0
alter vps dc = $&supply
alter vpeoc dc = 0
alter ven dc = $&supply
alter vbit dc = $&supply
alter vrstb dc = $&supply
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_sample_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_sample_code7_deg = 180 + pc
end
let int1_sample_code7_ugf_mhz = fc/1e6
print int1_sample_code7_deg int1_sample_code7_ugf_mhz
let w = $worst
if int1_sample_code7_deg < w
  set worst = $&int1_sample_code7_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_sample_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_sample_code7_deg = 180 + pc
end
let int2_sample_code7_ugf_mhz = fc/1e6
print int2_sample_code7_deg int2_sample_code7_ugf_mhz
let w = $worst
if int2_sample_code7_deg < w
  set worst = $&int2_sample_code7_deg
end

* Eoc, array code 0
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vrst dc = 0
alter vps dc = 0
alter vpeoc dc = $&supply
alter ven dc = $&supply
alter vbit dc = 0
alter vrstb dc = $&supply
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_eoc_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_eoc_code0_deg = 180 + pc
end
let int1_eoc_code0_ugf_mhz = fc/1e6
print int1_eoc_code0_deg int1_eoc_code0_ugf_mhz
let w = $worst
if int1_eoc_code0_deg < w
  set worst = $&int1_eoc_code0_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_eoc_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_eoc_code0_deg = 180 + pc
end
let int2_eoc_code0_ugf_mhz = fc/1e6
print int2_eoc_code0_deg int2_eoc_code0_ugf_mhz
let w = $worst
if int2_eoc_code0_deg < w
  set worst = $&int2_eoc_code0_deg
end

* Eoc, array code 7
alter vk0 dc = $&supply
alter vk1 dc = $&supply
alter vk2 dc = $&supply
alter vrst dc = 0
alter vps dc = 0
alter vpeoc dc = $&supply
alter ven dc = $&supply
alter vbit dc = 0
alter vrstb dc = $&supply
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_eoc_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_eoc_code7_deg = 180 + pc
end
let int1_eoc_code7_ugf_mhz = fc/1e6
print int1_eoc_code7_deg int1_eoc_code7_ugf_mhz
let w = $worst
if int1_eoc_code7_deg < w
  set worst = $&int1_eoc_code7_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_eoc_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_eoc_code7_deg = 180 + pc
end
let int2_eoc_code7_ugf_mhz = fc/1e6
print int2_eoc_code7_deg int2_eoc_code7_ugf_mhz
let w = $worst
if int2_eoc_code7_deg < w
  set worst = $&int2_eoc_code7_deg
end

* Reset, array code 0
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vrst dc = $&supply
alter vps dc = 0
alter vpeoc dc = 0
alter ven dc = 0
alter vbit dc = 0
alter vrstb dc = 0
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_reset_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_reset_code0_deg = 180 + pc
end
let int1_reset_code0_ugf_mhz = fc/1e6
print int1_reset_code0_deg int1_reset_code0_ugf_mhz
let w = $worst
if int1_reset_code0_deg < w
  set worst = $&int1_reset_code0_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_reset_code0_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_reset_code0_deg = 180 + pc
end
let int2_reset_code0_ugf_mhz = fc/1e6
print int2_reset_code0_deg int2_reset_code0_ugf_mhz
let w = $worst
if int2_reset_code0_deg < w
  set worst = $&int2_reset_code0_deg
end

* Reset, array code 7
alter vk0 dc = $&supply
alter vk1 dc = $&supply
alter vk2 dc = $&supply
alter vrst dc = $&supply
alter vps dc = 0
alter vpeoc dc = 0
alter ven dc = 0
alter vbit dc = 0
alter vrstb dc = 0
ac dec 8 1e6 2e9
let tv = -v(xi1a.x)/v(xi1a.y)
let iy = i(v.xi1b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int1_reset_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int1_reset_code7_deg = 180 + pc
end
let int1_reset_code7_ugf_mhz = fc/1e6
print int1_reset_code7_deg int1_reset_code7_ugf_mhz
let w = $worst
if int1_reset_code7_deg < w
  set worst = $&int1_reset_code7_deg
end
let tv = -v(xi2a.x)/v(xi2a.y)
let iy = i(v.xi2b.vz)
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fc = 0
meas ac fc when tdb=0
let int2_reset_code7_deg = 0
if fc > 0
  meas ac pc find tph at=fc
  let int2_reset_code7_deg = 180 + pc
end
let int2_reset_code7_ugf_mhz = fc/1e6
print int2_reset_code7_deg int2_reset_code7_ugf_mhz
let w = $worst
if int2_reset_code7_deg < w
  set worst = $&int2_reset_code7_deg
end

* Report the worst case
let phase_margin_deg = $worst
print phase_margin_deg
.endc
.end
