OTA gain, transconductance, slew and offset in integrator 2

* Supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}
vhi hi 0 {vdd}
vlo lo 0 0
vcal vcal 0 0

* Bias, with the first OTA's sink feeding the transconductance copy
xbias vdd 0 ib1 ib2 ibc bias

* Integrator 2 at B = 1 pF, reset open
vinp inp 0 dc {vref} ac 1
xdut vdd 0 inp sum out ib2 ota
xarray sum out lo lo lo lo hi vdd 0 intcap

* Close the loop at dc only, with out held vshift above sum.
* The inductor opens the loop above a few mHz, so the ac run sees the open-loop gain.
vshift out fb dc 0
lfb fb sum 1e12

* Charge step into the summing node for the slew runs, through its source impedance
vstep stepsrc 0 dc 0.9 pulse(0.9 0.9 10n 1n 1n 1u 2u)
rstep stepsrc stepin 1k
xcstep stepin sum sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Output load: branches C and F2 sampling out, the comparator tracking it, wiring
xbrc out vref vref vcal hi lo lo lo hi lo hi lo lo lo lo hi vdd 0 branch
xbrf2 out sum vref vcal hi lo lo lo hi lo hi lo lo lo lo hi vdd 0 branch
xcmp vdd 0 out vref hi lo lo hi cmpout ibc comparator
cwout out 0 60f
cwsum sum 0 40f

* Transconductance copy, output held at vref
vgin gin 0 dc {vref} ac 0
xgm vdd 0 gin vref gout ib1 ota
vgout gout vref dc 0

* Hold the first stage's output at ac ground
* The 1 F capacitor reaches the copy's internal node by its flattened name, so its ammeter reads
* the first stage's short-circuit current.
vfirst xgm.first gfirst dc 0
cfirst gfirst 0 1

.control
set num_threads=1
save v(out) v(sum) v(inp) i(vfirst)

* Offset in unity feedback
op
let offset_mv = 1000*(v(sum) - v(inp))
print offset_mv

* Open-loop gain over the output range
set gain_min = 1000
foreach level -0.355 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.355
  alter vshift dc = $level
  op
  let vo = v(out)
  set outlevel = $&vo
  ac lin 1 10 10
  let gain = db(v(out)/(v(inp) - v(sum)))
  echo gain at $outlevel V is $&gain dB
  if gain < $gain_min
    set gain_min = $&gain
  end
end
let gain_min_db = $gain_min
print gain_min_db

* First-stage transconductance at 10 Hz
alter vinp acmag = 0
alter vgin acmag = 1
ac lin 1 10 10
let gm1_ms = 1000*abs(i(vfirst))
print gm1_ms

* Slew, falling output from 1.2 V
* A 1 H inductor passes under 0.1 uA in the 120 ns window, and 1e12 H stalls the time step.
alter lfb = 1
alter vshift dc = 0.3
alter vgin acmag = 0
alter @vstep[pulse] = [ 0.3 0.9 10n 1n 1n 1u 2u ]
tran 0.05n 120n
meas tran tfall20 when v(out)=1.08 fall=1
meas tran tfall80 when v(out)=0.72 fall=1
let slew_fall = 0.36/(tfall80 - tfall20)/1e6
set slew_fall = $&slew_fall

* Slew, rising output from 0.6 V
alter vshift dc = -0.3
alter @vstep[pulse] = [ 0.9 0.3 10n 1n 1n 1u 2u ]
tran 0.05n 120n
meas tran trise20 when v(out)=0.72 rise=1
meas tran trise80 when v(out)=1.08 rise=1
let slew_rise = 0.36/(trise80 - trise20)/1e6
let slew_fall = $slew_fall
print slew_fall slew_rise
let slew_v_per_us = slew_fall
if slew_rise < slew_v_per_us
  let slew_v_per_us = slew_rise
end
print slew_v_per_us
.endc
.end
