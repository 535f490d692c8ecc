.subckt range_select refp refn refp_wide refn_wide refp_narrow refn_narrow narrow vdd vss

* RANGE DRIVE
* Break before make. Each pair's enable is a NOR of the range and the other
* pair's last driver stage, so a pair turns on only after both devices of the
* other pair are off. Long PMOS for leakage, as in the bit switch.
XMRP narrow_b narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMRN narrow_b narrow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* wide enable, NOR of narrow and narrow_t
XMWA wide_s narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMWB wide_e narrow_t wide_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, fed back
XMWC wide_e narrow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMWD wide_e narrow_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMWE wide_b wide_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMWF wide_b wide_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMWG wide_t wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMWH wide_t wide_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* narrow enable, NOR of narrow_b and wide_t
XMNA narrow_s narrow_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMNB narrow_e wide_t narrow_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, fed back
XMNC narrow_e narrow_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMND narrow_e wide_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMNE narrow_bb narrow_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMNF narrow_bb narrow_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMNG narrow_t narrow_bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMNH narrow_t narrow_bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* WIDE PAIR
* Half the bit switch's resistance, since this pair feeds 24 pF at the MSB
* trial. 5.1 kOhm at worst (0.85 V, ss_cold).
XMWPN refp wide_t refp_wide vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMWPP refp wide_b refp_wide vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9
XMWNN refn wide_t refn_wide vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMWNP refn wide_b refn_wide vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9

* NARROW PAIR
XMNPN refp narrow_t refp_narrow vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMNPP refp narrow_bb refp_narrow vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9
XMNNN refn narrow_t refn_narrow vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMNNP refn narrow_bb refn_narrow vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9

.ends
