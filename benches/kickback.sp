comparator kickback through unequal source impedances

* Near either end of the range one DAC side returns the comparator's common-mode
* kick through refp and the other through refn, with different switch
* resistance. Each input here floats on 20 pF whose far plate returns through
* 4 kOhm on one side and 8 kOhm on the other, twice the largest imbalance of
* the DAC sides at 1 MHz (design review, R11). Four copies cover both
* orientations and a preceding decision of either sign, and two more with
* 6 kOhm on both sides give the comparator's own trip point. Each copy's last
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

* COPY 1: 4 kOhm on inp, +100 mV first
vx1 x1 0 0
br1 r1 0 v = 0.1*v(sa) + v(sb)*v(x1)
bp1 bp1 0 v = v(cm) + 0.5*v(r1)
bn1 bn1 0 v = v(cm) - 0.5*v(r1)
rp1 bp1 fp1 4k
rn1 bn1 fn1 8k
cp1 fp1 inp1 20p
cn1 fn1 inn1 20p
rlp1 inp1 cm 1e12
rln1 inn1 cm 1e12
xck1 ck 0 0 vdd vdd clkc1 sky130_fd_sc_hd__buf_2
cw1 clkc1 0 5f
xc1 inp1 inn1 clkc1 q1 qb1 vdd 0 comparator
xl1 q1 0 0 vdd vdd ql1 sky130_fd_sc_hd__buf_1

* COPY 2: 4 kOhm on inp, -100 mV first
vx2 x2 0 0
br2 r2 0 v = -0.1*v(sa) + v(sb)*v(x2)
bp2 bp2 0 v = v(cm) + 0.5*v(r2)
bn2 bn2 0 v = v(cm) - 0.5*v(r2)
rp2 bp2 fp2 4k
rn2 bn2 fn2 8k
cp2 fp2 inp2 20p
cn2 fn2 inn2 20p
rlp2 inp2 cm 1e12
rln2 inn2 cm 1e12
xck2 ck 0 0 vdd vdd clkc2 sky130_fd_sc_hd__buf_2
cw2 clkc2 0 5f
xc2 inp2 inn2 clkc2 q2 qb2 vdd 0 comparator
xl2 q2 0 0 vdd vdd ql2 sky130_fd_sc_hd__buf_1

* COPY 3: 8 kOhm on inp, +100 mV first
vx3 x3 0 0
br3 r3 0 v = 0.1*v(sa) + v(sb)*v(x3)
bp3 bp3 0 v = v(cm) + 0.5*v(r3)
bn3 bn3 0 v = v(cm) - 0.5*v(r3)
rp3 bp3 fp3 8k
rn3 bn3 fn3 4k
cp3 fp3 inp3 20p
cn3 fn3 inn3 20p
rlp3 inp3 cm 1e12
rln3 inn3 cm 1e12
xck3 ck 0 0 vdd vdd clkc3 sky130_fd_sc_hd__buf_2
cw3 clkc3 0 5f
xc3 inp3 inn3 clkc3 q3 qb3 vdd 0 comparator
xl3 q3 0 0 vdd vdd ql3 sky130_fd_sc_hd__buf_1

* COPY 4: 8 kOhm on inp, -100 mV first
vx4 x4 0 0
br4 r4 0 v = -0.1*v(sa) + v(sb)*v(x4)
bp4 bp4 0 v = v(cm) + 0.5*v(r4)
bn4 bn4 0 v = v(cm) - 0.5*v(r4)
rp4 bp4 fp4 8k
rn4 bn4 fn4 4k
cp4 fp4 inp4 20p
cn4 fn4 inn4 20p
rlp4 inp4 cm 1e12
rln4 inn4 cm 1e12
xck4 ck 0 0 vdd vdd clkc4 sky130_fd_sc_hd__buf_2
cw4 clkc4 0 5f
xc4 inp4 inn4 clkc4 q4 qb4 vdd 0 comparator
xl4 q4 0 0 vdd vdd ql4 sky130_fd_sc_hd__buf_1

* COPY 5: 6 kOhm on both, +100 mV first
vx5 x5 0 0
br5 r5 0 v = 0.1*v(sa) + v(sb)*v(x5)
bp5 bp5 0 v = v(cm) + 0.5*v(r5)
bn5 bn5 0 v = v(cm) - 0.5*v(r5)
rp5 bp5 fp5 6k
rn5 bn5 fn5 6k
cp5 fp5 inp5 20p
cn5 fn5 inn5 20p
rlp5 inp5 cm 1e12
rln5 inn5 cm 1e12
xck5 ck 0 0 vdd vdd clkc5 sky130_fd_sc_hd__buf_2
cw5 clkc5 0 5f
xc5 inp5 inn5 clkc5 q5 qb5 vdd 0 comparator
xl5 q5 0 0 vdd vdd ql5 sky130_fd_sc_hd__buf_1

* COPY 6: 6 kOhm on both, -100 mV first
vx6 x6 0 0
br6 r6 0 v = -0.1*v(sa) + v(sb)*v(x6)
bp6 bp6 0 v = v(cm) + 0.5*v(r6)
bn6 bn6 0 v = v(cm) - 0.5*v(r6)
rp6 bp6 fp6 6k
rn6 bn6 fn6 6k
cp6 fp6 inp6 20p
cn6 fn6 inn6 20p
rlp6 inp6 cm 1e12
rln6 inn6 cm 1e12
xck6 ck 0 0 vdd vdd clkc6 sky130_fd_sc_hd__buf_2
cw6 clkc6 0 5f
xc6 inp6 inn6 clkc6 q6 qb6 vdd 0 comparator
xl6 q6 0 0 vdd vdd ql6 sky130_fd_sc_hd__buf_1

* An SR latch left at its metastable point stalls the transient.
.ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd}
+ v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd}

.control
set num_threads=1
option klu
let supply = @vdd[dc]
setplot new
set scratch = $curplot
let lo1 = -3m
let hi1 = 3m
let lo2 = -3m
let hi2 = 3m
let lo3 = -3m
let hi3 = 3m
let lo4 = -3m
let hi4 = 3m
let lo5 = -3m
let hi5 = 3m
let lo6 = -3m
let hi6 = 3m
let undecided = 0

* BISECTION
* 14 steps resolve 0.37 uV. A q between 20% and 80% of vdd at the end of the
* second decision is counted and voids the figures.
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
repeat 14
  setplot $scratch
  let mid1 = (lo1 + hi1)/2
  let mid2 = (lo2 + hi2)/2
  let mid3 = (lo3 + hi3)/2
  let mid4 = (lo4 + hi4)/2
  let mid5 = (lo5 + hi5)/2
  let mid6 = (lo6 + hi6)/2
  alter vx1 dc = $&mid1
  alter vx2 dc = $&mid2
  alter vx3 dc = $&mid3
  alter vx4 dc = $&mid4
  alter vx5 dc = $&mid5
  alter vx6 dc = $&mid6
  tran 20n 61u
  let vsup = {$scratch}.supply
  let qend1 = v(q1)[length(v(q1)) - 1]
  let qend2 = v(q2)[length(v(q2)) - 1]
  let qend3 = v(q3)[length(v(q3)) - 1]
  let qend4 = v(q4)[length(v(q4)) - 1]
  let qend5 = v(q5)[length(v(q5)) - 1]
  let qend6 = v(q6)[length(v(q6)) - 1]
  if qend1 gt 0.8*vsup
    let {$scratch}.hi1 = {$scratch}.mid1
  else
    let {$scratch}.lo1 = {$scratch}.mid1
  end
  if qend2 gt 0.8*vsup
    let {$scratch}.hi2 = {$scratch}.mid2
  else
    let {$scratch}.lo2 = {$scratch}.mid2
  end
  if qend3 gt 0.8*vsup
    let {$scratch}.hi3 = {$scratch}.mid3
  else
    let {$scratch}.lo3 = {$scratch}.mid3
  end
  if qend4 gt 0.8*vsup
    let {$scratch}.hi4 = {$scratch}.mid4
  else
    let {$scratch}.lo4 = {$scratch}.mid4
  end
  if qend5 gt 0.8*vsup
    let {$scratch}.hi5 = {$scratch}.mid5
  else
    let {$scratch}.lo5 = {$scratch}.mid5
  end
  if qend6 gt 0.8*vsup
    let {$scratch}.hi6 = {$scratch}.mid6
  else
    let {$scratch}.lo6 = {$scratch}.mid6
  end
  let bad = (qend1 gt 0.2*vsup and qend1 lt 0.8*vsup) + (qend2 gt 0.2*vsup and qend2 lt 0.8*vsup) + (qend3 gt 0.2*vsup and qend3 lt 0.8*vsup) + (qend4 gt 0.2*vsup and qend4 lt 0.8*vsup) + (qend5 gt 0.2*vsup and qend5 lt 0.8*vsup) + (qend6 gt 0.2*vsup and qend6 lt 0.8*vsup)
  let {$scratch}.undecided = {$scratch}.undecided + bad
end

* RESULTS
* The kickback error of each unequal copy is its trip point less the trip
* point of the equal copy with the same first decision, so the comparator's
* own offset, which the offset row judges, is taken out. A trip point that
* reached the end of the search range is no figure.
setplot $scratch
let trip1 = (lo1 + hi1)/2
let trip2 = (lo2 + hi2)/2
let trip3 = (lo3 + hi3)/2
let trip4 = (lo4 + hi4)/2
let trip5 = (lo5 + hi5)/2
let trip6 = (lo6 + hi6)/2
let err1 = trip1 - trip5
let err2 = trip2 - trip6
let err3 = trip3 - trip5
let err4 = trip4 - trip6
let worst = abs(err1)
if abs(err2) gt worst
  let worst = abs(err2)
end
if abs(err3) gt worst
  let worst = abs(err3)
end
if abs(err4) gt worst
  let worst = abs(err4)
end
let edge = abs(trip1)
if abs(trip2) gt edge
  let edge = abs(trip2)
end
if abs(trip3) gt edge
  let edge = abs(trip3)
end
if abs(trip4) gt edge
  let edge = abs(trip4)
end
if abs(trip5) gt edge
  let edge = abs(trip5)
end
if abs(trip6) gt edge
  let edge = abs(trip6)
end
let resolution = hi1 - lo1
let ok = (undecided eq 0) and (edge lt 2.9m)
if ok
  let trip_equal_pos_uv = 1e6*trip5
  let trip_equal_neg_uv = 1e6*trip6
  let error_4k_8k_pos_uv = 1e6*err1
  let error_4k_8k_neg_uv = 1e6*err2
  let error_8k_4k_pos_uv = 1e6*err3
  let error_8k_4k_neg_uv = 1e6*err4
  let smallest_uv = 1e6*(worst + 2*resolution)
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
.endc
.end
