* Bias start-up

* Bias, both OTAs as followers, and the comparator's bias diode
.subckt core vdd vref
xbias vdd 0 o1 o2 oc bias
va1 i1 o1 0
va2 i2 o2 0
vac ic oc 0
vs1 vdd d1 0
vs2 vdd d2 0
xota1 d1 0 vref out1 out1 i1 ota
xota2 d2 0 vref out2 out2 i2 ota
xc1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcmp ic ic vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* Supply ramp of 1 us
vfast vddf 0 pwl(0 0 1u {vdd})
vreff vreff 0 pwl(0 0 1u {vref})
xfast vddf vreff core

* Supply ramp of 10 ms
vslow vdds 0 pwl(0 0 10m {vdd})
vrefs vrefs 0 pwl(0 0 10m {vref})
xslow vdds vrefs core

* Supply up, core held off until 5 us
vheld vddh 0 {vdd}
vrefh vrefh 0 {vref}
xheld vddh vrefh core
vhold hold 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vholdb holdb 0 pwl(0 0 5u 0 5.01u {vdd})

* The switches reach the core's gate nets by their flattened names.
xkn xheld.xbias.nl hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp xheld.xbias.gp holdb vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Use Gear integration, because trapezoidal steps ring on the released core's gate nets.
.option method=gear

.control
set num_threads=1
set probes = ( va1 va2 vac vs1 vs2 )
save i(v.xfast.va1) i(v.xfast.va2) i(v.xfast.vac) i(v.xfast.vs1) i(v.xfast.vs2) i(vfast)
save i(v.xheld.va1) i(v.xheld.va2) i(v.xheld.vac) i(v.xheld.vs1) i(v.xheld.vs2)
tran 5n 40u 0 20n

* Settling after the 1 us ramp
let settle_fast_us = 0
foreach p $probes
  let x = i(v.xfast.$p)
  let xf = x[length(x)-1]
  if abs(xf) < 1u
    let tl = 40u
  else
    let tl = vecmax((abs(x - xf) gt 0.01*abs(xf))*time)
  end
  if (tl - 1u)*1e6 > settle_fast_us
    let settle_fast_us = (tl - 1u)*1e6
  end
end

* Settling after the release
let settle_release_us = 0
foreach p $probes
  let x = i(v.xheld.$p)
  let xf = x[length(x)-1]
  if abs(xf) < 1u
    let tl = 40u
  else
    let tl = vecmax((abs(x - xf) gt 0.01*abs(xf))*time)
  end
  if (tl - 5u)*1e6 > settle_release_us
    let settle_release_us = (tl - 5u)*1e6
  end
end

* Final currents
let ib_ota1_ua = 1e6*i(v.xfast.va1)[length(time)-1]
let ib_ota2_ua = 1e6*i(v.xfast.va2)[length(time)-1]
let ib_cmp_ua = 1e6*i(v.xfast.vac)[length(time)-1]
let ota1_supply_ua = 1e6*i(v.xfast.vs1)[length(time)-1]
let ota2_supply_ua = 1e6*i(v.xfast.vs2)[length(time)-1]
let supply_ua = -1e6*i(vfast)[length(time)-1]
print ib_ota1_ua ib_ota2_ua ib_cmp_ua ota1_supply_ua ota2_supply_ua supply_ua

* Settling after the 10 ms ramp
save i(v.xslow.va1) i(v.xslow.va2) i(v.xslow.vac) i(v.xslow.vs1) i(v.xslow.vs2)
tran 1u 10.04m 0 2u
let settle_slow_us = 0
foreach p $probes
  let x = i(v.xslow.$p)
  let xf = x[length(x)-1]
  if abs(xf) < 1u
    let tl = 10.04m
  else
    let tl = vecmax((abs(x - xf) gt 0.01*abs(xf))*time)
  end
  if (tl - 10m)*1e6 > settle_slow_us
    let settle_slow_us = (tl - 10m)*1e6
  end
end

* Report the slowest case
let settle_fast_us = tran1.settle_fast_us
let settle_release_us = tran1.settle_release_us
let settle_us = settle_fast_us
if settle_release_us > settle_us
  let settle_us = settle_release_us
end
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
print settle_fast_us settle_release_us settle_slow_us settle_us
.endc
.end
