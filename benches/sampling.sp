Two branches sampling the second integrator output in one S window

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 20
vcal vcal 0 0

* Window length in slots and the sign of both branches
.param sslots=1 positive=1
vpos pos 0 {vdd*positive}
vneg neg 0 {vdd*(1-positive)}

* 20 MHz clock with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Phase requests, 0.5 ns after each rising clock edge, acting in their own slot
* SOC in the slot at 200 ns, then S for sslots slots with the bit high. No T follows, so C1a
* keeps what it sampled.
vsoc soc_src 0 pwl(0 0 200.5n 0 200.7n {vdd} 250.5n {vdd} 250.7n 0)
vs s_src 0 pwl(0 0 250.5n 0 250.7n {vdd} {250.5n+sslots*50n} {vdd} {250.7n+sslots*50n} 0)
vt t_src 0 0
veoc eoc_src 0 0
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbeoc eoc_src 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2
vbit bit_src 0 {vdd}
xbbit bit_src 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2

* Phase generator, loaded by the five branches that are not in this bench
xphases clk soc s t eoc ps pt psoc peoc vdd 0 phases
cps ps 0 150f
cpt pt 0 150f
cpsoc psoc 0 150f
cpeoc peoc 0 150f

* Integrator reset, released at 100 ns
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vrstb rstb_src 0 pwl(0 0 100n 0 100.2n {vdd})
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbrstb rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* Bias and the second integrator in hold with B at 1 pF
xbias vdd 0 ib1 ib2 ibc bias
xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadcmp ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota vdd 0 vref sum2 vout ib2 ota
xarray sum2 vout 0 0 0 rst rstb vdd 0 intcap

* Set vout 0.35 V above vref through the I capacitor
vistep i_src 0 pwl(0 {vref} 120n {vref} 122n {vref-0.35})
ri i_src ivin 100
vhold hold 0 0
xicap ivin sum2 vref hold vdd 0 icap

* F2 and C sample vout, trim code 8, C dumping into a stand-in for the first summing node
xf2 vout sum2 vref vcal ps pt psoc peoc bit pos neg 0 0 0 0 vdd vdd 0 branch
xc vout sumc vref vcal ps pt psoc peoc bit pos neg 0 0 0 0 vdd vdd 0 branch
vsumc sumc 0 {vref}

* Other loads: the comparator input, wiring, and the idle A, H and J switches on sum2
xcapcmp vout 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwireout vout 0 60f
cwire2 sum2 0 100f

.control
set num_threads=1
save v(vout) v(ps) v(vdd) v(xf2.a1) v(xf2.a2)
set worst = 0

* Run a one-slot window, then a five-slot one for the final value
* Only the positive network runs, because its 1 pF per branch is the heavier load on vout and
* each sign costs about half a CPU minute.
foreach sign 1
  alterparam positive = $sign
  alterparam sslots = 1
  reset
  tran 0.05n 320n
  let c1a = v(xf2.a1) - v(xf2.a2)
  meas tran vsupply find v(vdd) at=10n
  let half = vsupply / 2
  meas tran tps when v(ps)=$&half fall=last
  let tread = tps + 10n
  meas tran before find c1a at=240n
  meas tran short find c1a at=$&tread
  meas tran a1_end find v(xf2.a1) at=299n
  meas tran vout_end find v(vout) at=299n
  set before_v = "$&before"
  set short_v = "$&short"
  set half_v = "$&half"

  alterparam sslots = 5
  reset
  tran 0.05n 520n
  let c1a = v(xf2.a1) - v(xf2.a2)
  meas tran tps when v(ps)=$half_v fall=last
  let tread = tps + 10n
  meas tran long find c1a at=$&tread
  let residual = abs($short_v - long) / abs(long - $before_v) * 100
  echo "sign $sign: C1a from $before_v to $short_v V in one slot, $&long V in five, residual $&residual %"
  if residual > $worst
    set worst = "$&residual"
  end
end
let residual_pct = $worst
echo "residual_pct = $&residual_pct"
.endc
.end
