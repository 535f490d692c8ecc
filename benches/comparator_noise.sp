comparator noise, offset and decision time

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 2u 5n 5n 15.25u 30.5u)
rck ck clkc 1k

* INPUTS
* The differential input is v(ofs) plus v(amp) times a +-1 square wave that
* changes while clkc is low.
vcmi cm 0 {vcm}
vofs ofs 0 0
vamp amp 0 0
vtog tog 0 pulse(-1 1 25u 5n 5n 30.5u 61u)
bp sp 0 v = v(cm) + 0.5*(v(ofs) + v(amp)*v(tog))
bn sn 0 v = v(cm) - 0.5*(v(ofs) + v(amp)*v(tog))
rp sp inp 1k
rn sn inn 1k
cp inp 0 20p
cn inn 0 20p

* DEVICE UNDER TEST
xcmp inp inn clkc q qb vdd 0 comparator
cq q 0 10f
cqb qb 0 10f
.ic v(q)=0 v(qb)={vdd}

* NOISE COPY
* A second copy sits at the integration operating point: clkc high, both
* integration nodes held by sources at the voltage they pass at mid-integration,
* inputs at vcm through 1 kOhm with the DAC's 20 pF. The held nodes turn the
* preamp's output noise into a current, read through hp and hn. The sources
* reach the nodes by their flattened names, so an extracted netlist must keep
* the labels dip, din and clkd.
vddn vddn 0 {vdd}
vckn ckn 0 {vdd}
vnzp snp 0 dc {vcm} ac 1
vnzn snn 0 dc {vcm}
rnzp snp nzinp 1k
rnzn snn nzinn 1k
cnzp nzinp 0 20p
cnzn nzinn 0 20p
xnz nzinp nzinn ckn nzq nzqb vddn 0 comparator
cnzq nzq 0 10f
cnzqb nzqb 0 10f
vhp xnz.dip 0 {vdd/2}
vhn xnz.din 0 {vdd/2}
hp np 0 vhp 1
hn nn 0 vhn 1

.control
set num_threads=1
let supply = @vdd[dc]
setplot new
set scratch = $curplot
let lo = -20m
let hi = 20m
let undecided = 0
let decision = -1
let t_int = -1
let v_mid = -1
let energy = -1
let idle_pa = -1
let noise_uv = -1

* OFFSET
* Bisection on the differential input, one evaluation phase a step. A decision
* that leaves q between 20% and 80% of vdd is counted and voids the figures.
save v(q)
repeat 18
  setplot $scratch
  let mid = (lo + hi)/2
  alter vofs dc = $&mid
  tran 20n 17.2u
  let q_end = v(q)[length(v(q)) - 1]
  let vsup = {$scratch}.supply
  if q_end gt 0.8*vsup
    let {$scratch}.hi = {$scratch}.mid
  else
    if q_end lt 0.2*vsup
      let {$scratch}.lo = {$scratch}.mid
    else
      let {$scratch}.undecided = {$scratch}.undecided + 1
    end
  end
end
setplot $scratch
let offset = (lo + hi)/2
set offset = $&offset
let level_hi = 0.9*supply
let level_lo = 0.1*supply
let level_mid = 0.5*supply
set level_hi = $&level_hi
set level_lo = $&level_lo
set level_mid = $&level_mid

* DECISION TIME AND ENERGY
* 0.1 mV either side of the trip point: q stays low in the first phase, rises
* in the second and falls in the third.
alter vofs dc = $offset
alter vamp dc = 0.1m
save v(xcmp.clkd) v(vdd) v(q) v(clkc) v(ck) v(xcmp.dip) v(xcmp.lp) v(xcmp.ln) i(vdd) i(vck)
tran 5n 80u
let t_clk2 = -1
let t_clk3 = -1
let t_rise = -1
let t_fall = -1
let t_trip = -1
meas tran t_clk2 when v(clkc)=$level_mid rise=2

* integration starts when the delayed precharge clock releases dip and din
let t_rel = -1
meas tran t_rel when v(xcmp.clkd)=$level_mid rise=2
meas tran t_clk3 when v(clkc)=$level_mid rise=3
meas tran t_rise when v(q)=$level_hi rise=1
meas tran t_fall when v(q)=$level_lo fall=1

* integration ends when the first latch output leaves ground
let latch_sum = v(xcmp.lp) + v(xcmp.ln)
meas tran t_trip when latch_sum=$level_lo rise=2
let decision_rise = t_rise - t_clk2
let decision_fall = t_fall - t_clk3
let valid = (t_clk2 gt 0) and (t_clk3 gt 0) and (decision_rise gt 0) and (decision_fall gt 0) and (t_rel gt t_clk2) and (t_trip gt t_rel) and (t_trip lt t_rise)
if valid
  let {$scratch}.decision = decision_rise
  if decision_fall gt decision_rise
    let {$scratch}.decision = decision_fall
  end
  let {$scratch}.t_int = t_trip - t_rel
  let t_mid = t_rel + (t_trip - t_rel)/2
  let v_mid = -1
  meas tran v_mid find v(xcmp.dip) at=$&t_mid
  let {$scratch}.v_mid = v_mid

* one clock period with one evaluation and one precharge, clock input included
  let t_start = t_clk2 - 1u
  let t_stop = t_start + 30.5u
  let power = -v(vdd)*i(vdd) - v(ck)*i(vck)
  let e_period = -1
  meas tran e_period integ power from=$&t_start to=$&t_stop
  let {$scratch}.energy = e_period
  let t_idle_a = t_clk2 - 10u
  let t_idle_b = t_clk2 - 1u
  let i_idle = 1
  meas tran i_idle avg i(vdd) from=$&t_idle_a to=$&t_idle_b
  let {$scratch}.idle_pa = -1e12*i_idle
end

* NOISE
* The held nodes sit at the mid-integration voltage of the 0.1 mV decision.
* Integration over t_int filters the output current noise by the window's
* sinc^2, here its first-order equivalent 1/(1 + (pi f t_int)^2) with the same
* noise bandwidth 1/(2 t_int). The sweep starts at 1 Hz because slower flicker
* noise acts as a drifting offset. The noise is referred to the input by the
* gain at 1 Hz, since the 1 kOhm and 20 pF input pole would inflate an
* input-referred density above 8 MHz.
setplot $scratch
set t_int = $&t_int
alter vhp dc = $&v_mid
alter vhn dc = $&v_mid
save all
noise v(np,nn) vnzp dec 20 1 1g
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let weight = 1/(1 + (pi*frequency*$t_int)^2)
let total = integ(onoise_spectrum^2*weight)
let {$scratch}.noise_uv = 1e6*sqrt(total[length(total) - 1])/gain

* RESULTS
setplot $scratch
let ok = (undecided eq 0) and (decision gt 0) and (t_int gt 0) and (v_mid gt 0) and (v_mid lt supply) and (energy gt 0) and (idle_pa gt 0) and (noise_uv gt 0)
if ok
  let offset_mv = 1e3*offset
  let decision_us = 1e6*decision
  let energy_pj = 1e12*energy
  let integration_ns = 1e9*t_int
  echo "noise_uv = $&noise_uv"
  echo "offset_mv = $&offset_mv"
  echo "decision_us = $&decision_us"
  echo "energy_pj = $&energy_pj"
  echo "idle_pa = $&idle_pa"
  echo "integration_ns = $&integration_ns"
else
  echo "comparator_noise: a measurement failed or a decision was left undecided"
end
.endc
.end
