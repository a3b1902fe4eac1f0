Highpass I capacitor into the second integrator

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20

* Input steps of 0.1 to 0.2 V at frame boundaries, 2 ns edges through 100 Ohm
vin vin_src 0 pwl(0 {vref} 1u {vref} 1.002u {vref+0.15} 2u {vref+0.15} 2.002u {vref-0.05}
+ 3u {vref-0.05} 3.002u {vref+0.05} 4u {vref+0.05} 4.002u {vref-0.1}) dc {vref} ac 0
rvin vin_src vin 100
cwirein vin 0 40f

* Hold low for the whole run
vhold hold_src 0 0
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* Integrator reset, released at 0.5 us
vrst rst_src 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vrstb rstb_src 0 pwl(0 0 500n 0 500.2n {vdd})
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbrstb rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* Bias and the second integrator with B at 1 pF
xbias vdd 0 ib1 ib2 ibc bias
xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadcmp ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota vdd 0 vref sum2 vout ib2 ota
xarray sum2 vout 0 0 0 rst rstb vdd 0 intcap
xdut vin sum2 vref hold vdd 0 icap
cwire2 sum2 0 40f

* Output load, a sampling C1a and wiring
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cwireout vout 0 60f

* Second cell for the switch resistance, summing plate held at vref
* The real part of vin over the current into vsum is the switch resistance times (1 + Cj / C),
* where Cj is the junction load on the input plate, so it reads a few percent high.
vrin rvin_src 0 dc {vref} ac 1
vrsum rsum 0 dc {vref} ac 0
vrhold rhold 0 0
xres rvin_src rsum vref rhold vdd 0 icap

* Third cell for the hold switch, input plate tied to an AC vref
vrref rref_src 0 dc {vref} ac 1
vrsumh rsumh 0 dc {vref} ac 0
xresh rvin_src rsumh rref_src vdd vdd 0 icap

.control
set num_threads=1
save v(vin) v(vout) v(sum2) v(vdd) v(rvin_src) i(vrsum) v(rref_src) i(vrsumh)
tran 0.1n 5u 0 2n

* Read each step's transfer
* The output is read 5 ns before a step and 300 ns after it, once the integrator has settled.
* Reading at the next frame boundary instead adds about 0.2 mV of summing-node leakage at the
* hot corners, which has its own droop budget. Equal geometry of the I capacitor and the fixed
* 1 pF unit makes the ideal ratio exactly 1.
let worst = 0
let k = 1
while k < 5
  let tbefore = k * 1u - 5n
  let tafter = k * 1u + 300n
  meas tran vin_before find v(vin) at=$&tbefore
  meas tran vin_after find v(vin) at=$&tafter
  meas tran vout_before find v(vout) at=$&tbefore
  meas tran vout_after find v(vout) at=$&tafter
  let error_pct = (-(vout_after - vout_before) / (vin_after - vin_before) - 1) * 100
  echo "step $&k: vin moves $&vin_before to $&vin_after V, error $&error_pct %"
  if abs(error_pct) > worst
    let worst = abs(error_pct)
  end
  let k = k + 1
end
let transfer_error_pct = worst
echo "transfer_error_pct = $&transfer_error_pct"
meas tran vout_low min v(vout) from=0.6u to=5u
meas tran vout_high max v(vout) from=0.6u to=5u

* Sweep the pass switch over 0.5 to 1.3 V at 100 MHz
* vin of the third cell follows vrin, so its off pass switch sees the same levels.
set rworst = 0
set level = 0.5
repeat 9
  alter vrin dc = $level
  ac lin 1 100meg 100meg
  let rsw_kohm = real(v(rvin_src) / i(vrsum)) / 1e3
  echo "input at $level V: $&rsw_kohm kOhm"
  if rsw_kohm > $rworst
    set rworst = "$&rsw_kohm"
  end
  let next = $level + 0.1
  set level = "$&next"
end
let switch_kohm = $rworst
echo "switch_kohm = $&switch_kohm"

* Read the hold switch at vref from the last sweep point
let hold_kohm = real(v(rref_src) / i(vrsumh)) / 1e3
echo "hold_kohm = $&hold_kohm"
.endc
.end
