switch drivers, gate settling and charge per frame

* One frame's control sequence, compressed to 1 us steps, because every edge
* settles within a few ns: smp rises and falls, the trial sets d, conv rises
* with the bit on refp, the bit is rejected and d falls, and conv falls.
* smp_top follows smp, and the range changes twice.
.param step = 1u
.param edge = 1n

* BLOCK SUPPLIES
vbit vbit 0 {vdd}
vtop vtop 0 {vdd}
vrange vrange 0 {vdd}

* CONTROL SEQUENCE
vsmp smp_src 0 pwl(0 0 {1*step} 0 {1*step+edge} {vdd} {2*step} {vdd} {2*step+edge} 0)
vd d_src 0 pwl(0 0 {3*step} 0 {3*step+edge} {vdd} {5*step} {vdd} {5*step+edge} 0)
vconv conv_src 0 pwl(0 0 {4*step} 0 {4*step+edge} {vdd} {6*step} {vdd} {6*step+edge} 0)
vnarrow narrow_src 0 pwl(0 0 {3*step} 0 {3*step+edge} {vdd} {5*step} {vdd} {5*step+edge} 0)

* CONTROL BUFFERS
* Kit buffers drive the blocks as the logic's boundary cells do. An unloaded
* copy of each on a supply of its own gives the charge of the block's inputs
* as a difference.
vdrv_bit vdrv_bit 0 {vdd}
xdsmp smp_src 0 0 vdrv_bit vdrv_bit smp sky130_fd_sc_hd__buf_2
xdd d_src 0 0 vdrv_bit vdrv_bit d sky130_fd_sc_hd__buf_2
xdconv conv_src 0 0 vdrv_bit vdrv_bit conv sky130_fd_sc_hd__buf_2
vref_bit vref_bit 0 {vdd}
xrsmp smp_src 0 0 vref_bit vref_bit smp_free sky130_fd_sc_hd__buf_2
xrd d_src 0 0 vref_bit vref_bit d_free sky130_fd_sc_hd__buf_2
xrconv conv_src 0 0 vref_bit vref_bit conv_free sky130_fd_sc_hd__buf_2
vdrv_top vdrv_top 0 {vdd}
xdtop smp_src 0 0 vdrv_top vdrv_top smp_top sky130_fd_sc_hd__buf_2
vref_top vref_top 0 {vdd}
xrtop smp_src 0 0 vref_top vref_top smp_top_free sky130_fd_sc_hd__buf_2
vdrv_range vdrv_range 0 {vdd}
xdrange narrow_src 0 0 vdrv_range vdrv_range narrow sky130_fd_sc_hd__buf_2
vref_range vref_range 0 {vdd}
xrrange narrow_src 0 0 vref_range vref_range narrow_free sky130_fd_sc_hd__buf_2

* REFERENCES, INPUT AND COMMON MODE
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
rvin vcm_src vin 1k
vrpw rpw_src 0 {vrefp_wide}
vrnw rnw_src 0 {vrefn_wide}
vrpn rpn_src 0 {vrefp_narrow}
vrnn rnn_src 0 {vrefn_narrow}
rrpw rpw_src refp_wide 1k
rrnw rnw_src refn_wide 1k
rrpn rpn_src refp_narrow 1k
rrnn rnn_src refn_narrow 1k

* BLOCKS
xbit bot vin refp_wide refn_wide smp conv d vbit 0 bit_switch
cbot bot 0 1p
xtop top vcm smp_top vtop 0 topplate_switch
rtop vcm_src top 1k
xrange rsel_p rsel_n refp_wide refn_wide refp_narrow refn_narrow narrow vrange 0 range_select
crsel_p rsel_p 0 1p
crsel_n rsel_n 0 1p

* RANGE CHANGE
* A second selector on references of its own, each 1 kOhm with 10 pF at the
* pin, switches with narrow. Ammeters at its reference pins give the current
* that one pair passes to the other while both conduct.
vdrv_cross vdrv_cross 0 {vdd}
xdcross narrow_src 0 0 vdrv_cross vdrv_cross narrow_x sky130_fd_sc_hd__buf_2
rxrpw rpw_src xrpw 1k
rxrnw rnw_src xrnw 1k
rxrpn rpn_src xrpn 1k
rxrnn rnn_src xrnn 1k
cxrpw xrpw 0 10p
cxrnw xrnw 0 10p
cxrpn xrpn 0 10p
cxrnn xrnn 0 10p
vipw xrpw xpin_pw 0
vinw xrnw xpin_nw 0
vipn xrpn xpin_pn 0
vinn xrnn xpin_nn 0
xcross xsel_p xsel_n xpin_pw xpin_nw xpin_pn xpin_nn narrow_x vdrv_cross 0 range_select
cxsel_p xsel_p 0 1p
cxsel_n xsel_n 0 1p

.control
set num_threads=1
save v(vbit) i(vbit) i(vtop) i(vrange) i(vdrv_bit) i(vref_bit) i(vdrv_top) i(vref_top)
+ i(vdrv_range) i(vref_range) v(xbit.smp_b) v(xbit.smp_t) v(xbit.refp_on) v(xbit.refp_off)
+ v(xbit.refn_on) v(xbit.refn_off) v(xtop.smp_b) v(xtop.smp_t) v(xrange.wide_b) v(xrange.wide_t)
+ v(xrange.narrow_bb) v(xrange.narrow_t)
+ i(vipw) i(vinw) i(vipn) i(vinn)
tran 0.1n 7u 0 10n

* CHARGE FROM EACH SUPPLY
foreach supply bit top range drv_bit ref_bit drv_top ref_top drv_range ref_range
  let q_$supply = -integ(i(v$supply))
end
linearize
let supply_v = v(vbit)[0]
let dt = time[1] - time[0]
let window = floor(0.9u/dt)

* GATE SETTLING
* Time from each control edge until a switch gate stays within 1% of vdd of
* its final level, the worst over the block's gates and edges.
let settle_bit = 0
let settle_top = 0
let settle_range = 0
foreach at 1u 2u 3u 4u 5u 6u
  let k0 = floor($at/dt + 0.5)
  foreach node xbit.smp_b xbit.smp_t xbit.refp_on xbit.refp_off xbit.refn_on xbit.refn_off
    let seg = v($node)[k0, k0 + window]
    let outside = abs(seg - seg[length(seg) - 1]) gt 0.01*supply_v
    let settle = dt * mean(outside) * length(outside)
    if settle > settle_bit
      let settle_bit = settle
    end
  end
  foreach node xtop.smp_b xtop.smp_t
    let seg = v($node)[k0, k0 + window]
    let outside = abs(seg - seg[length(seg) - 1]) gt 0.01*supply_v
    let settle = dt * mean(outside) * length(outside)
    if settle > settle_top
      let settle_top = settle
    end
  end
  foreach node xrange.wide_b xrange.wide_t xrange.narrow_bb xrange.narrow_t
    let seg = v($node)[k0, k0 + window]
    let outside = abs(seg - seg[length(seg) - 1]) gt 0.01*supply_v
    let settle = dt * mean(outside) * length(outside)
    if settle > settle_range
      let settle_range = settle
    end
  end
end
let settle_bit_ns = settle_bit * 1e9
let settle_top_ns = settle_top * 1e9
let settle_range_ns = settle_range * 1e9
echo "settle_bit_ns = $&settle_bit_ns"
echo "settle_top_ns = $&settle_top_ns"
echo "settle_range_ns = $&settle_range_ns"

* REFERENCE GATE OVERLAP
* When the bit is rejected, the refp PMOS gate rises through the NAND's
* pull-up while the refn PMOS gate falls through its stack. A positive figure
* means that the refp gate crosses vdd/2 after the refn gate does.
let k0 = floor(5u/dt + 0.5)
let below = v(xbit.refp_off)[k0, k0 + window] lt 0.5*supply_v
let above = v(xbit.refn_off)[k0, k0 + window] gt 0.5*supply_v
let rise_refp_off = dt * mean(below) * length(below)
let fall_refn_off = dt * mean(above) * length(above)
let ref_overlap_ns = (rise_refp_off - fall_refn_off) * 1e9
echo "ref_overlap_ns = $&ref_overlap_ns"

* CURRENT BETWEEN THE PAIRS
* Where one pin of a pair sources current and the pin of the same polarity in
* the other pair sinks it, the smaller of the two passes between the
* references. The load's own charge flows through one pair only.
let a = i(vipw)
let b = i(vipn)
let ab = (a lt -b)*a + (a ge -b)*(-b)
let ba = (-a lt b)*(-a) + (-a ge b)*b
let cross_p = ab*(ab gt 0) + ba*(ba gt 0)
let a = i(vinw)
let b = i(vinn)
let ab = (a lt -b)*a + (a ge -b)*(-b)
let ba = (-a lt b)*(-a) + (-a ge b)*b
let cross_n = ab*(ab gt 0) + ba*(ba gt 0)
let range_cross_ua = 1e6*vecmax(cross_p)
if vecmax(cross_n) > vecmax(cross_p)
  let range_cross_ua = 1e6*vecmax(cross_n)
end
echo "range_cross_ua = $&range_cross_ua"

* CHARGE A FRAME
* Each edge's charge is taken over 0.5 us and less the static current that
* follows it, read over the next 0.4 us, so leakage does not count.
let charge_bit = 0
foreach at 1u 2u 3u 4u 5u 6u
  let k0 = floor(($at - 10n)/dt + 0.5)
  let k1 = floor(($at + 0.5u)/dt + 0.5)
  let k2 = floor(($at + 0.9u)/dt + 0.5)
  let static = (q_bit[k2] - q_bit[k1]) / (k2 - k1)
  let charge_bit = charge_bit + q_bit[k1] - q_bit[k0] - static*(k1 - k0)
end
let charge_top = 0
foreach at 1u 2u
  let k0 = floor(($at - 10n)/dt + 0.5)
  let k1 = floor(($at + 0.5u)/dt + 0.5)
  let k2 = floor(($at + 0.9u)/dt + 0.5)
  let static = (q_top[k2] - q_top[k1]) / (k2 - k1)
  let charge_top = charge_top + q_top[k1] - q_top[k0] - static*(k1 - k0)
end
let charge_range = 0
foreach at 3u 5u
  let k0 = floor(($at - 10n)/dt + 0.5)
  let k1 = floor(($at + 0.5u)/dt + 0.5)
  let k2 = floor(($at + 0.9u)/dt + 0.5)
  let static = (q_range[k2] - q_range[k1]) / (k2 - k1)
  let charge_range = charge_range + q_range[k1] - q_range[k0] - static*(k1 - k0)
end

* INPUT CHARGE
* The loaded and the unloaded buffers leak alike, so the difference over the
* whole sequence is the charge of the block's input gates.
let kend = length(time) - 1
let charge_bit_inputs = q_drv_bit[kend] - q_ref_bit[kend]
let charge_top_inputs = q_drv_top[kend] - q_ref_top[kend]
let charge_range_inputs = q_drv_range[kend] - q_ref_range[kend]

let charge_bit_fc = charge_bit * 1e15
let charge_bit_inputs_fc = charge_bit_inputs * 1e15
let charge_top_fc = charge_top * 1e15
let charge_top_inputs_fc = charge_top_inputs * 1e15
let charge_range_fc = charge_range * 1e15
let charge_range_inputs_fc = charge_range_inputs * 1e15
echo "charge_bit_fc = $&charge_bit_fc"
echo "charge_bit_inputs_fc = $&charge_bit_inputs_fc"
echo "charge_top_fc = $&charge_top_fc"
echo "charge_top_inputs_fc = $&charge_top_inputs_fc"
echo "charge_range_fc = $&charge_range_fc"
echo "charge_range_inputs_fc = $&charge_range_inputs_fc"

* FRONT END
* 22 bit switches and 2 top-plate switches a frame at 1024 frames a second.
* The range selector moves only when the range changes.
let charge_frame = 22*(charge_bit + charge_bit_inputs) + 2*(charge_top + charge_top_inputs)
let charge_frame_pc = charge_frame * 1e12
let drive_power_nw = charge_frame * supply_v * 1024 * 1e9
echo "charge_frame_pc = $&charge_frame_pc"
echo "drive_power_nw = $&drive_power_nw"
.endc
.end
