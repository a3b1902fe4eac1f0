Comparator hold droop, trip point and decision time

* Supplies and reference, the comparator on its own supply
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20

* Bias, with the two OTA outputs on diode loads
xbias vdd 0 ib1 ib2 ibc bias
xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadota2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input at vref + 50 mV, at the reset level through the long hold, then stepped once a frame
* Three sources in series add the three parts of the waveform.
vbase vin_a 0 {vref+0.05}
vreset vin_b vin_a pwl(0 0 2.0u 0 2.001u -50m 26.0u -50m 26.001u 0)
vsweep vin_src vin_b pwl(0 0
+ 27850n 0 27851n -5m 28001n -5m 28002n 0
+ 28850n 0 28851n -4.75m 29001n -4.75m 29002n 0
+ 29850n 0 29851n -4.5m 30001n -4.5m 30002n 0
+ 30850n 0 30851n -4.25m 31001n -4.25m 31002n 0
+ 31850n 0 31851n -4m 32001n -4m 32002n 0
+ 32850n 0 32851n -3.75m 33001n -3.75m 33002n 0
+ 33850n 0 33851n -3.5m 34001n -3.5m 34002n 0
+ 34850n 0 34851n -3.25m 35001n -3.25m 35002n 0
+ 35850n 0 35851n -3m 36001n -3m 36002n 0
+ 36850n 0 36851n -2.75m 37001n -2.75m 37002n 0
+ 37850n 0 37851n -2.5m 38001n -2.5m 38002n 0
+ 38850n 0 38851n -2.25m 39001n -2.25m 39002n 0
+ 39850n 0 39851n -2m 40001n -2m 40002n 0
+ 40850n 0 40851n -1.75m 41001n -1.75m 41002n 0
+ 41850n 0 41851n -1.5m 42001n -1.5m 42002n 0
+ 42850n 0 42851n -1.25m 43001n -1.25m 43002n 0
+ 43850n 0 43851n -1m 44001n -1m 44002n 0
+ 44850n 0 44851n -0.75m 45001n -0.75m 45002n 0
+ 45850n 0 45851n -0.5m 46001n -0.5m 46002n 0
+ 46850n 0 46851n -0.25m 47001n -0.25m 47002n 0
+ 47850n 0 47851n 0 48001n 0 48002n 0
+ 48850n 0 48851n 0.25m 49001n 0.25m 49002n 0
+ 49850n 0 49851n 0.5m 50001n 0.5m 50002n 0
+ 50850n 0 50851n 0.75m 51001n 0.75m 51002n 0
+ 51850n 0 51851n 1m 52001n 1m 52002n 0
+ 52850n 0 52851n 1.25m 53001n 1.25m 53002n 0
+ 53850n 0 53851n 1.5m 54001n 1.5m 54002n 0
+ 54850n 0 54851n 1.75m 55001n 1.75m 55002n 0
+ 55850n 0 55851n 2m 56001n 2m 56002n 0
+ 56850n 0 56851n 2.25m 57001n 2.25m 57002n 0
+ 57850n 0 57851n 2.5m 58001n 2.5m 58002n 0
+ 58850n 0 58851n 2.75m 59001n 2.75m 59002n 0
+ 59850n 0 59851n 3m 60001n 3m 60002n 0
+ 60850n 0 60851n 3.25m 61001n 3.25m 61002n 0
+ 61850n 0 61851n 3.5m 62001n 3.5m 62002n 0
+ 62850n 0 62851n 3.75m 63001n 3.75m 63002n 0
+ 63850n 0 63851n 4m 64001n 4m 64002n 0
+ 64850n 0 64851n 4.25m 65001n 4.25m 65002n 0
+ 65850n 0 65851n 4.5m 66001n 4.5m 66002n 0
+ 66850n 0 66851n 4.75m 67001n 4.75m 67002n 0
+ 67850n 0 67851n 5m 68001n 5m 68002n 0)
rvin vin_src vin 1k

* Controls through kit buffers
* Every sweep frame samples afresh, because each auto-zero shares the preamplifier input charge
* with the hold capacitor, and 41 of them on one hold would walk the held level.
vsmp1 smp_a 0 pwl(0 0 1000.5n 0 1000.7n {vdd} 1750.5n {vdd} 1750.7n 0)
vsmp2 smp_src smp_a pulse(0 {vdd} 27000.5n 0.2n 0.2n 750n 1u 41)
vaz az_src 0 pulse(0 {vdd} 27900.5n 0.2n 0.2n 50n 1u 41)
ven en_src 0 pwl(0 {vdd} 68.5u {vdd} 68.5002u 0)

* Latch clock in the second half of slot 19
* The extra corners hold the time step near 0.1 ns while the latch regenerates. Gear steps of
* a few ns damp the regeneration and can leave the latch balanced for the whole clock.
vclk clk_src 0 pwl(0 0 975.5n 0 975.7n {vdd}
+ 975.8n {vdd} 975.9n {vdd} 976.0n {vdd} 976.1n {vdd} 976.2n {vdd} 976.3n {vdd} 976.4n {vdd} 976.5n {vdd} 976.6n {vdd} 976.7n {vdd}
+ 976.8n {vdd} 976.9n {vdd} 977.0n {vdd} 977.1n {vdd} 977.2n {vdd} 977.3n {vdd} 977.4n {vdd} 977.5n {vdd} 977.6n {vdd} 977.7n {vdd}
+ 977.8n {vdd} 977.9n {vdd} 978.0n {vdd} 978.1n {vdd} 978.2n {vdd} 978.3n {vdd} 978.4n {vdd} 978.5n {vdd} 978.6n {vdd} 978.7n {vdd}
+ 979.2n {vdd} 979.7n {vdd} 980.2n {vdd} 980.7n {vdd} 981.2n {vdd} 981.7n {vdd} 982.2n {vdd} 982.7n {vdd} 983.2n {vdd} 983.7n {vdd}
+ 995.5n {vdd} 995.7n 0 1000n 0) r=0 td=27u
xbsmp smp_src 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbaz az_src 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Comparator, its output on one logic input
xdut vddc 0 vin vref smp az clk en out ibc comparator
xbout out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2
cwirein vin 0 20f
cwireout out 0 10f

.control
set num_threads=1

* Integrate with Gear, because trapezoidal steps ring on vin and flipped decisions near the trip.
option method=gear
save v(vin_src) v(vin) v(out) v(clk) v(vdd) v(xdut.hold) v(xdut.op) v(xdut.on) i(vddc)
tran 0.1n 70u 0 5n

* Read thresholds from the supply
meas tran vsupply find v(vdd) at=1u
let half = vsupply / 2
let high = 0.9 * vsupply

* Measure droop over the 25 us hold
meas tran vsampled find v(vin) at=1.7u
meas tran hold_start find v(xdut.hold) at=1.99u
meas tran hold_end find v(xdut.hold) at=26.99u
let droop_mv = (hold_end - hold_start) * 1e3
let step_mv = (hold_start - vsampled) * 1e3
echo "hold step at smp fall $&step_mv mV"
echo "droop_mv = $&droop_mv"

* Find the trip point between the two steps around the first high decision
meas tran tup when v(out)=$&half rise=1 from=28u
let tbelow = tup - 1u - 10n
let tlevel = tup - 0.3u
let tafter = tup + 20n
let tabove = tup - 10n
meas tran vin_above find v(vin_src) at=$&tabove
meas tran vin_below find v(vin_src) at=$&tbelow
meas tran vin_level find v(vin_src) at=$&tlevel
meas tran out_first find v(out) at=27.999u
meas tran out_after min v(out) from=$&tafter to=68.4u
let offset_mv = ((vin_above + vin_below) / 2 - vin_level) * 1e3
if out_first < half & out_after > half
  echo "offset_mv = $&offset_mv"
else
  echo "sweep decisions are not one low run then one high run, no offset printed"
end

* Time the latch in every step
* Each measure starts from -1, because a failed meas keeps its old value.
let spread = abs(v(xdut.op) - v(xdut.on))
let resolved = 0.8 * vsupply
let latch_worst = 0
let bad = 0
let k = 0
while k < 41
  let tframe = 27.95u + k * 1u
  let tclk = -1
  let tres = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&tframe
  meas tran tres when spread=$&resolved rise=1 from=$&tframe
  let latch = tres - tclk
  if tclk < 0 | tres < tclk | latch > 40n
    let bad = bad + 1
  end
  if latch > latch_worst
    let latch_worst = latch
  end
  let k = k + 1
end

* Add the output path to the slowest latch
* Out moves only on the step where the decision changes, so its delay is taken there.
let tfrom = tup - 30n
meas tran tres_up when spread=$&resolved rise=1 from=$&tfrom
meas tran tout when v(out)=$&high rise=1 from=$&tfrom
let decide_ns = (latch_worst + tout - tres_up) * 1e9
if bad = 0
  echo "decide_ns = $&decide_ns"
else
  echo "$&bad steps did not resolve, no decision time printed"
end

* Average the supply current, enabled and after en falls
meas tran ion avg i(vddc) from=27u to=68u
meas tran ioff avg i(vddc) from=69u to=70u
let supply_ua = -ion * 1e6
let off_ua = -ioff * 1e6
echo "supply_ua = $&supply_ua"
echo "off_ua = $&off_ua"
.endc
.end
