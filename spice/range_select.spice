.subckt range_select refp refn refp_wide refn_wide refp_narrow refn_narrow narrow vdd vss

* RANGE DRIVE
* Long PMOS for leakage, as in the bit switch
XMRP narrow_b narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMRN narrow_b narrow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMQP narrow_t narrow_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMQN narrow_t narrow_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* WIDE PAIR
* Half the bit switch's resistance, since this pair feeds 24 pF at the MSB
* trial. 5.1 kOhm at worst (0.85 V, ss_cold).
XMWPN refp narrow_b refp_wide vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMWPP refp narrow_t refp_wide vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9
XMWNN refn narrow_b refn_wide vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMWNP refn narrow_t refn_wide vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9

* NARROW PAIR
XMNPN refp narrow_t refp_narrow vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMNPP refp narrow_b refp_narrow vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9
XMNNN refn narrow_t refn_narrow vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x bit switch
XMNNP refn narrow_b refn_narrow vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x nfet, 27 vs 87 uA/um at vgs 0.9

.ends
