.subckt comparator inp inn clkc q qb vdd vss

* PREAMP
* The pair is a regular-threshold device: its matching constant is 3.4 mV um
* against 5.5 mV um for the low-threshold device, which would need 2.6 times the
* gate area and its channel charge for the same sigma. It still decides with
* both inputs at 0.7 V at ss, 1.62 V and 0 C, where the tail collapses and the
* pair runs in weak inversion.
xm1 dip inp tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 ; 32 um^2 for 0.84 mV pair sigma, gmid_nfet_01v8 L=1 5.1e-8 A/um gm/ID 23.5
xm2 din inn tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 ; matched to xm1
xmtl tail vdd tsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; tail limit, 3.3 uA at tt, gate on vdd costs no clock charge
xmts tsw clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; tail switch, long for leakage
xmpp dip clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; precharge
xmpn din clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; precharge
xcp dip vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 76 fF, integration noise
xcn din vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; matched to xcp

* CLOCK
xmckn clkcb clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmckp clkcb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH
* The integration nodes hold both outputs low through xmrp and xmrn until they
* fall near threshold. The latch supply is kept weak because it flows into
* xmrp and xmrn for the whole integration.
xmls lsw clkcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; latch supply switch
xmll lt vss lsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; latch supply limit
xmlpp lp ln lt vdd sky130_fd_pr__pfet_01v8 w=1.9 l=4 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; 7.6 um^2, latch offset budget
xmlpn ln lp lt vdd sky130_fd_pr__pfet_01v8 w=1.9 l=4 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; matched to xmlpp
xmlnp lp ln vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; 2.75 um^2, latch offset budget
xmlnn ln lp vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; matched to xmlnp
xmrp lp dip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1 um^2, 4.7 mV sigma over a preamp gain of 27
xmrn ln din vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matched to xmrp

* SR LATCH
* Long input inverters limit the crowbar current while both latch outputs rise
* together at the start of regeneration.
xmisn sb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmisp sb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmirn rb ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmirp rb ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L=0.5 for leakage at ff_hot
xmq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq3 q sb xq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq4 xq qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb1 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb3 qb rb xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb4 xb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
