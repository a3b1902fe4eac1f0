Comparator track time, hold droop, trip point and decision time

* Supplies and reference, the comparator on its own supply
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20

* Bias, with the two OTA outputs on diode loads
xbias vdd 0 ib1 ib2 ibc bias
xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadota2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input
* The hold is preset to vref - 0.15 V, then tracks a 0.2 V step up to vref + 0.05 V. After smp
* falls the input moves by dv for the decision, and in the long run it then rests 50 mV below
* the held value for the droop.
.param dv=0
vin vin_src 0 pwl(0 {vref-0.15} 500n {vref-0.15} 500.2n {vref+0.05} 1850n {vref+0.05}
+ 1850.2n {vref+0.05+dv} 2050n {vref+0.05+dv} 2050.2n {vref})
rvin vin_src vin 1k

* Controls through kit buffers
vsmp smp_src 0 pwl(0 {vdd} 400.5n {vdd} 400.7n 0 1000.5n 0 1000.7n {vdd} 1750.5n {vdd} 1750.7n 0)
vaz az_src 0 pwl(0 0 1900.5n 0 1900.7n {vdd} 1950.5n {vdd} 1950.7n 0)
ven en_src 0 pwl(0 {vdd} 27.5u {vdd} 27.5002u 0)

* Latch clock in the second half of slot 19
* The extra corners hold the time step near 0.1 ns while the latch regenerates. Gear steps of
* a few ns damp the regeneration and can leave the latch balanced for the whole clock.
vclk clk_src 0 pwl(0 0 1975.5n 0 1975.7n {vdd}
+ 1975.8n {vdd} 1975.9n {vdd} 1976.0n {vdd} 1976.1n {vdd} 1976.2n {vdd} 1976.3n {vdd} 1976.4n {vdd}
+ 1976.5n {vdd} 1976.6n {vdd} 1976.7n {vdd} 1976.8n {vdd} 1976.9n {vdd} 1977.0n {vdd} 1977.1n {vdd}
+ 1977.2n {vdd} 1977.3n {vdd} 1977.4n {vdd} 1977.5n {vdd} 1977.6n {vdd} 1977.7n {vdd} 1977.8n {vdd}
+ 1977.9n {vdd} 1978.0n {vdd} 1978.1n {vdd} 1978.2n {vdd} 1978.3n {vdd} 1978.4n {vdd} 1978.5n {vdd}
+ 1978.6n {vdd} 1978.7n {vdd} 1979.2n {vdd} 1979.7n {vdd} 1980.2n {vdd} 1980.7n {vdd} 1981.2n {vdd}
+ 1981.7n {vdd} 1982.2n {vdd} 1982.7n {vdd} 1983.2n {vdd} 1983.7n {vdd} 1995.5n {vdd} 1995.7n 0)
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
save v(vin) v(out) v(clk) v(vdd) v(smp) v(xdut.hold) v(xdut.op) v(xdut.on) i(vddc)

* Run the long case with dv at zero
tran 0.1n 28u 0 5n

* Read thresholds from the supply
meas tran vsupply find v(vdd) at=0.3u
let half = vsupply / 2
let resolved = 0.8 * vsupply
set half_v = "$&half"
set resolved_v = "$&resolved"

* Time the track of a 0.2 V step to 0.05 mV
let miss = abs(v(xdut.hold) - v(vin))
let tsmp = -1
let ttrack = -1
meas tran tsmp when v(smp)=$&half rise=1 from=0.9u
meas tran ttrack when miss=50u cross=last from=1.0u to=1.75u
let track_ns = (ttrack - tsmp) * 1e9
if tsmp > 0 & ttrack > tsmp
  echo "track_ns = $&track_ns"
else
  echo "hold did not settle to 0.05 mV within the track window, no track time printed"
end

* Measure droop over the 25 us hold
meas tran vsampled find v(vin) at=1.74u
meas tran hold_start find v(xdut.hold) at=2.2u
meas tran hold_sampled find v(xdut.hold) at=1.84u
meas tran hold_end find v(xdut.hold) at=27.2u
let droop_mv = (hold_end - hold_start) * 1e3
let pedestal_mv = (hold_sampled - vsampled) * 1e3
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"

* Average the supply current, enabled and after en falls
meas tran ion avg i(vddc) from=2.2u to=27.2u
meas tran ioff avg i(vddc) from=27.8u to=28u
let supply_ua = -ion * 1e6
let off_ua = -ioff * 1e6
echo "supply_ua = $&supply_ua"
echo "off_ua = $&off_ua"

* Read the decision and latch time at dv = 0
* Each measure starts from -1, because a failed meas keeps its old value.
let spread = abs(v(xdut.op) - v(xdut.on))
let tclk = -1
let tres = -1
meas tran tclk when v(clk)=$&half rise=1 from=1.96u
meas tran tres when spread=$&resolved rise=1 from=1.96u
meas tran decision find v(out) at=1.999u
let latch_ns = (tres - tclk) * 1e9
let high = decision gt half
let clean = abs(decision - half) gt 0.3 * vsupply
let bad = 0
if tclk < 0 | tres < tclk | clean = 0
  let bad = 1
end
set bad_v = "$&bad"
echo "dv 0 V decides $&high, latch $&latch_ns ns"
set latch_worst = "$&latch_ns"

* Bisect the trip point from the side that dv = 0 picked
* Each step is a fresh run of 2 us with the new dv. The far end is run first, so that a trip
* point outside 4 mV fails instead of reading as the end of the range.
if high
  set lo = -4e-3
  set hi = 0
  set probe = -4e-3
else
  set lo = 0
  set hi = 4e-3
  set probe = 4e-3
end
set pass = 0
set end_ok = 1
repeat 8
  alterparam dv = $probe
  reset
  tran 0.1n 2.0u 0 5n
  let spread = abs(v(xdut.op) - v(xdut.on))
  let tclk = -1
  let tres = -1
  meas tran tclk when v(clk)=$half_v rise=1 from=1.96u
  meas tran tres when spread=$resolved_v rise=1 from=1.96u
  meas tran decision find v(out) at=1.999u
  let latch_ns = (tres - tclk) * 1e9
  let high = decision gt $half_v
  let clean = abs(decision - $half_v) gt 0.3 * $resolved_v / 0.8
  if tclk < 0 | tres < tclk | clean = 0
    let bad = $bad_v + 1
    set bad_v = "$&bad"
  end
  echo "dv $probe V decides $&high, latch $&latch_ns ns"
  if latch_ns > $latch_worst
    set latch_worst = "$&latch_ns"
  end

  * Narrow the bracket, or check the far end on the first pass
  if $pass = 0
    if high & $hi = 0
      set end_ok = 0
    end
    if high = 0 & $lo = 0
      set end_ok = 0
    end
  else
    if high
      set hi = $probe
    else
      set lo = $probe
    end
  end
  let mid = ($lo + $hi) / 2
  set probe = "$&mid"
  set pass = 1
end

* Report the trip point as the middle of the last bracket
let offset_mv = ($lo + $hi) / 2 * 1e3
let bracket_mv = ($hi - $lo) * 1e3
echo "bracket_mv = $&bracket_mv"
if $end_ok = 1 & $bad_v = 0
  echo "offset_mv = $&offset_mv"
else
  echo "trip point outside 4 mV or a decision that did not resolve, no offset printed"
end

* Report the slowest latch over every run
let latch_ns = $latch_worst
echo "latch_ns = $&latch_ns"
.endc
.end
