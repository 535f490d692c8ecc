comparator kickback through unequal source impedances

* Near either end of the range one DAC side returns the comparator's common-mode
* kick through refp and the other through refn, with different switch
* resistance. Each input here floats on 20 pF whose far plate returns through
* 4 kOhm on one side and 8 kOhm on the other, twice the largest imbalance of
* the DAC sides at 1 MHz (design review, R11). Four copies cover both
* orientations and a preceding decision of either sign, and two more with
* 6 kOhm on both sides give the comparator's own trip point. Each case's last
* decision is bisected.

* SUPPLY AND CLOCK
* clkc comes through a kit buf_2 as on the chip, high for the second half of
* each 30.5 us cycle.
vdd vdd 0 {vdd}
vcmi cm 0 {vcm}
vck ck 0 pulse(0 {vdd} 15.25u 1n 1n 15.25u 30.5u)

* RESIDUALS
* The first decision sees +-100 mV, the second the bisected input. Both are
* set while clkc is low.
vsa sa 0 pwl(0 0 1u 0 1.01u 1 31u 1 31.01u 0)
vsb sb 0 pwl(0 0 31u 0 31.01u 1)

* CASES
* Each case floats the comparator's inputs on 20 pF whose far plates return
* through rp and rn to the residual, first +-100 mV, then the bisected x.
.subckt kick_case ck x q qb vdd cm sa sb rp=4k rn=8k first=0.1
br r 0 v = {first}*v(sa) + v(sb)*v(x)
bp bp 0 v = v(cm) + 0.5*v(r)
bn bn 0 v = v(cm) - 0.5*v(r)
rp bp fp {rp}
rn bn fn {rn}
cp fp inp 20p
cn fn inn 20p
rlp inp cm 1e12
rln inn cm 1e12
xck ck 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
cw clkc 0 5f
xc inp inn clkc q qb vdd 0 comparator
xl q 0 0 vdd vdd ql sky130_fd_sc_hd__buf_1
.ends kick_case

* unequal returns, both orientations, either first sign
xk1 ck x1 q1 qb1 vdd cm sa sb kick_case rp=4k rn=8k first=0.1
xk2 ck x2 q2 qb2 vdd cm sa sb kick_case rp=4k rn=8k first=-0.1
xk3 ck x3 q3 qb3 vdd cm sa sb kick_case rp=8k rn=4k first=0.1
xk4 ck x4 q4 qb4 vdd cm sa sb kick_case rp=8k rn=4k first=-0.1
* equal returns, the comparator's own trip point
xk5 ck x5 q5 qb5 vdd cm sa sb kick_case rp=6k rn=6k first=0.1
xk6 ck x6 q6 qb6 vdd cm sa sb kick_case rp=6k rn=6k first=-0.1
vx1 x1 0 0
vx2 x2 0 0
vx3 x3 0 0
vx4 x4 0 0
vx5 x5 0 0
vx6 x6 0 0

* An SR latch left at its metastable point stalls the transient.
.ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd}
+ v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd}

.control
set num_threads=1
option klu
let supply = @vdd[dc]
setplot new
set scratch = $curplot
let lo = vector(6)*0 - 1m
let hi = vector(6)*0 + 1m
let qend = vector(6)*0
let undecided = 0

* BISECTION
* 12 steps from +-1 mV resolve 0.49 uV. A q between 20% and 80% of vdd at
* the end of the second decision is counted and voids the figures. Each tran
* caps its step at 200 ns, not at the print step's 20 ns (tolerance study,
* Block decks).
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
repeat 12
  setplot $scratch
  let mid = (lo + hi)/2
  let m = mid[0]
  alter vx1 dc = $&m
  let m = mid[1]
  alter vx2 dc = $&m
  let m = mid[2]
  alter vx3 dc = $&m
  let m = mid[3]
  alter vx4 dc = $&m
  let m = mid[4]
  alter vx5 dc = $&m
  let m = mid[5]
  alter vx6 dc = $&m
  tran 20n 61u 0 200n
  let last = length(time) - 1
  let {$scratch}.qend[0] = v(q1)[last]
  let {$scratch}.qend[1] = v(q2)[last]
  let {$scratch}.qend[2] = v(q3)[last]
  let {$scratch}.qend[3] = v(q4)[last]
  let {$scratch}.qend[4] = v(q5)[last]
  let {$scratch}.qend[5] = v(q6)[last]
  setplot $scratch
  let high = qend gt 0.8*supply
  let hi = high*mid + (1 - high)*hi
  let lo = high*lo + (1 - high)*mid
  let between = (qend gt 0.2*supply) and (qend lt 0.8*supply)
  let undecided = undecided + length(between)*mean(between)
end

* RESULTS
* The kickback error of each unequal case is its trip point less the trip
* point of the equal case with the same first decision, so the comparator's
* own offset, which the offset row judges, is taken out. A trip point that
* reached the end of the search range is no figure.
setplot $scratch
let trip = (lo + hi)/2
let equal = vector(4)*0
let equal[0] = trip[4]
let equal[1] = trip[5]
let equal[2] = trip[4]
let equal[3] = trip[5]
let err = trip[0,3] - equal
let resolution = hi[0] - lo[0]
let ok = (undecided eq 0) and (maximum(abs(trip)) lt 0.97m)
if ok
  let trip_equal_pos_uv = 1e6*trip[4]
  let trip_equal_neg_uv = 1e6*trip[5]
  let error_4k_8k_pos_uv = 1e6*err[0]
  let error_4k_8k_neg_uv = 1e6*err[1]
  let error_8k_4k_pos_uv = 1e6*err[2]
  let error_8k_4k_neg_uv = 1e6*err[3]
  let smallest_uv = 1e6*(maximum(abs(err)) + 2*resolution)
  echo "trip_equal_pos_uv = $&trip_equal_pos_uv"
  echo "trip_equal_neg_uv = $&trip_equal_neg_uv"
  echo "error_4k_8k_pos_uv = $&error_4k_8k_pos_uv"
  echo "error_4k_8k_neg_uv = $&error_4k_8k_neg_uv"
  echo "error_8k_4k_pos_uv = $&error_8k_4k_pos_uv"
  echo "error_8k_4k_neg_uv = $&error_8k_4k_neg_uv"
  echo "smallest_uv = $&smallest_uv"
else
  echo "kickback: a decision was left undecided or a trip point left the search range"
end
rusage time
.endc
.end
