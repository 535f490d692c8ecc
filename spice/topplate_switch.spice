.subckt topplate_switch top vcm smp_top vdd vss

* SAMPLE DRIVE
* Long PMOS for leakage, as in the bit switch
XMSP smp_b smp_top vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMSN smp_b smp_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMTP smp_t smp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for leakage
XMTN smp_t smp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* TOP GATE
* Only an NMOS touches the top plate. An off pfet_01v8_lvt has its gate at vdd,
* which is 0.22 V above a 1.4 V top plate at 1.62 V supply, and leaks 0.4 nA a um at
* ff and 70 C (2.3 nA/um at vgs 0, l 0.35, tt). The NMOS gate sits at least
* 0.4 V below its source at any supply.
XM1 top smp_t mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 91 kOhm with XM2 at vcm, ss_cold

* OUTER GATE
XM2 mid smp_t vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x XM1, its charge stays off the top plate

* MIDDLE HOLD
XM3 mid smp_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds mid at vcm

.ends
