.subckt comparator inp inn clkc q qb vdd vss

* PREAMP
* The pair is a regular-threshold device: its matching constant is 3.4 mV um
* against 5.5 mV um for the low-threshold device, which would need 2.6 times the
* gate area and its channel charge for the same sigma. It still decides with
* both inputs at 0.7 V at ss, 1.62 V and 0 C, where the pair runs in weak
* inversion.
* Kickback: the pair's common-mode charge reaches the top plates, and the two
* DAC sides return it through unequal resistance near the ends of the range.
* The tail step is kept out of the integration by the precharge delay, and the
* cascodes and the narrow pair keep the integration ramp off the gates.
xm1 dap inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 ; 32 um^2 for 0.84 mV pair sigma, half the overlap of 32/1
xm2 dan inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 ; matched to xm1
xmc1 dip vdd dap vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, holds dap while dip falls
xmc2 din vdd dan vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xmc1
xmt1 tail vdd tm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; tail limit, stack of 3, slow ramp
xmt2 tm1 vdd tm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack of 3
xmt3 tm2 vdd tsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack of 3, gates on vdd cost no clock charge
xmts tsw clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; tail switch, long for leakage
xmpp dip clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; precharge
xmpn din clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; precharge
xcp dip vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 fF, integration noise and ramp rate
xcn din vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; matched to xcp

* PRECHARGE DELAY
* The precharge holds dip and din at vdd until the tail has settled, so the
* pair's turn-on charge has left the top plates before integration starts.
* clkx falls slowly through a long stack and rises at once, so reset is not
* delayed.
xmd1 clkx clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; fast reset edge
xmd2 clkx clkc dx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; delay stack of 4
xmd3 dx1 clkc dx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack of 4
xmd4 dx2 clkc dx3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack of 4
xmd5 dx3 clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; stack of 4
xmdc vss clkx vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; delay capacitor
xmd6 clkd clkx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low trip point, longer delay
xmd7 clkd clkx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH
* The integration nodes hold both outputs low through xmrp and xmrn until they
* fall near threshold. The latch supply is kept weak because it flows into
* xmrp and xmrn for the whole integration, and it starts with the delayed clock.
xmls lsw clkx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; latch supply switch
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
