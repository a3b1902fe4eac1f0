Branch trim sweep, C1b to C1a sharing ratio at trim codes 0 to 15

* Supplies and reference through their source impedances
vdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 50
vcal vcal 0 0

* Input 0.3 V above vref
vinsrc vin_src 0 {vref+0.3}
rin vin_src vin 100

* Summing node held at vref, unused without EOC
vsum sum 0 {vref}

* 20 MHz clock with 200 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Phase requests 0.5 ns after each rising clock edge, as in benches/branch.sp
* Each trim code gets seven slots: SOC, S with bit 1, T, S with bit 0, T, S with bit 0, T.
* In an S slot with bit 0, a1 is tied to vref while b1 holds the last share.
vsoc soc_src 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 49.8n 350n)
vs s_src 0 pwl(0 0 50.5n 0 50.7n {vdd} 100.5n {vdd} 100.7n 0 150.5n 0 150.7n {vdd} 200.5n {vdd}
+ 200.7n 0 250.5n 0 250.7n {vdd} 300.5n {vdd} 300.7n 0 350n 0) r=0
vt t_src 0 pwl(0 0 0.7n 0 100.5n 0 100.7n {vdd} 150.5n {vdd} 150.7n 0 200.5n 0 200.7n {vdd}
+ 250.5n {vdd} 250.7n 0 300.5n 0 300.7n {vdd} 350.5n {vdd} 350.7n 0) r=0.7n
vbit bit_src 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 49.8n 350n)
xbsoc soc_src 0 0 vdd vdd soc sky130_fd_sc_hd__buf_2
xbs s_src 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbt t_src 0 0 vdd vdd t sky130_fd_sc_hd__buf_2
xbbit bit_src 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
veoc eoc 0 0

* Trim code counts up every 350 ns, at the start of SOC
* The trim lines are static in the core, so plain sources through 1 kOhm stand in for the logic.
vt0 t0_src 0 pulse(0 {vdd} 350.5n 0.2n 0.2n 349.8n 700n)
vt1 t1_src 0 pulse(0 {vdd} 700.5n 0.2n 0.2n 699.8n 1400n)
vt2 t2_src 0 pulse(0 {vdd} 1400.5n 0.2n 0.2n 1399.8n 2800n)
vt3 t3_src 0 pulse(0 {vdd} 2800.5n 0.2n 0.2n 2799.8n 5600n)
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k

* Phase generator, loaded by six more branch inputs and the wiring of the core
* The load is that of benches/branch.sp plus two branch inputs of about 10 fF each.
xphases clk soc s t eoc ps pt psoc peoc vdd 0 phases
cps ps 0 150f
cpt pt 0 150f
cpsoc psoc 0 150f
cpeoc peoc 0 150f

* Positive branch under test
xbr vin sum vref vcal ps pt psoc peoc bit vdd 0 0 t0 t1 t2 t3 vdd 0 branch

.control
set num_threads=1
save v(vdd) v(vref) v(xbr.b1)

* Tighten reltol so that the edges take short steps, and let the flat slots take long ones
* With the default reltol, step limits of 0.3 and 1 ns moved single codes by up to 0.7%. This
* setting agrees with a 0.1 ns limit within 0.04% at tt and ff_cold, in half its time.
option reltol=1e-4
tran 0.1n 5600n 0 3n

* Read the share on b1 at the end of each T slot
* The three shares of one code fit an affine map share[n+1] = beta share[n] + c, in which c holds
* the fixed charge of the T switch and the a1 tie. beta is b1's retention, which sets the DAC's
* weights, and the effective ratio of C1b to C1a is beta / (1 - beta).
let share = v(xbr.b1) - v(vref)
let errors = vector(16)
let valid = 1
let code = 0
while code < 16
  let base = code * 350e-9
  let from1 = base + 140e-9
  let to1 = base + 149e-9
  let from2 = base + 240e-9
  let to2 = base + 249e-9
  let from3 = base + 340e-9
  let to3 = base + 349e-9
  meas tran share1 avg share from=$&from1 to=$&to1
  meas tran share2 avg share from=$&from2 to=$&to2
  meas tran share3 avg share from=$&from3 to=$&to3
  let beta = (share3 - share2) / (share2 - share1)
  if beta < 0.4 | beta > 0.6 | share1 < 0.1
    let valid = 0
  end
  let error = (beta / (1 - beta) - 1) * 100
  let errors[code] = error
  echo "code $&code ratio error $&error %"
  let code = code + 1
end

* Find the range, the mean step, and the smallest and largest step between adjacent codes
let trim_low_pct = errors[0]
let trim_high_pct = errors[15]
let trim_step_pct = (trim_high_pct - trim_low_pct) / 15
let steps = vector(15)
let code = 0
while code < 15
  let steps[code] = errors[code + 1] - errors[code]
  let code = code + 1
end
let trim_step_min_pct = vecmin(steps)
let trim_step_max_pct = vecmax(steps)

* Find the margin of the range over this branch's own error
* The margin is the nearer end of the swept ratio error, taken from zero, plus half the mean step.
* It is positive when the range, widened by half a step at each end, holds a ratio of 1, so that
* some code lands within half a step of it.
let ends = vector(2)
let ends[0] = trim_high_pct
let ends[1] = -trim_low_pct
let trim_margin_pct = vecmin(ends) + trim_step_pct / 2
let trim_residual_pct = vecmin(abs(errors))
let ratio_error_pct = errors[8]

* Print the figures only from a sweep whose shares decayed as a share should
if valid = 1
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "trim_low_pct = $&trim_low_pct"
  echo "trim_high_pct = $&trim_high_pct"
  echo "trim_step_pct = $&trim_step_pct"
  echo "trim_step_min_pct = $&trim_step_min_pct"
  echo "trim_step_max_pct = $&trim_step_max_pct"
  echo "trim_margin_pct = $&trim_margin_pct"
  echo "trim_residual_pct = $&trim_residual_pct"
else
  echo "trim sweep rejected: a share left its expected range"
end

.endc
.end
