.subckt angle_range vdd vss vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow clk rst_n narrow
+ auto_range release_sel1 release_sel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_narrow eoc

* SAR CONTROL
xlogic clk rst_n narrow auto_range release_sel1 release_sel0 cmp smp smp_top conv
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ clkc narrow_q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dout_narrow
+ vdd vss sar_logic

* ANALOG FRONT END
xfront vdd vss vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow narrow_q smp smp_top conv
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clkc cmp sar_frontend

* ESTIMATED WIRE LOADS
Cw_smp smp vss 30f
Cw_conv conv vss 30f
Cw_smp_top smp_top vss 10f
Cw_clkc clkc vss 5f
Cw_cmp cmp vss 5f
* each bit line runs to one bit switch, half the smp run
Cw_dp9 dp9 vss 15f
Cw_dp8 dp8 vss 15f
Cw_dp7 dp7 vss 15f
Cw_dp6 dp6 vss 15f
Cw_dp5 dp5 vss 15f
Cw_dp4 dp4 vss 15f
Cw_dp3 dp3 vss 15f
Cw_dp2 dp2 vss 15f
Cw_dp1 dp1 vss 15f
Cw_dp0 dp0 vss 15f
Cw_dn9 dn9 vss 15f
Cw_dn8 dn8 vss 15f
Cw_dn7 dn7 vss 15f
Cw_dn6 dn6 vss 15f
Cw_dn5 dn5 vss 15f
Cw_dn4 dn4 vss 15f
Cw_dn3 dn3 vss 15f
Cw_dn2 dn2 vss 15f
Cw_dn1 dn1 vss 15f
Cw_dn0 dn0 vss 15f
* to the range selector between the arrays
Cw_narrow_q narrow_q vss 15f
.ends angle_range

.subckt sar_frontend vdd vss vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow narrow_q smp smp_top conv
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clkc cmp

* REFERENCE RANGE
xrange refp refn refp_wide refn_wide refp_narrow refn_narrow narrow_q vdd vss range_select

* P SIDE
xbp9 bp9 vinp refp refn smp conv dp9 vdd vss bit_switch
xbp8 bp8 vinp refp refn smp conv dp8 vdd vss bit_switch
xbp7 bp7 vinp refp refn smp conv dp7 vdd vss bit_switch
xbp6 bp6 vinp refp refn smp conv dp6 vdd vss bit_switch
xbp5 bp5 vinp refp refn smp conv dp5 vdd vss bit_switch
xbp4 bp4 vinp refp refn smp conv dp4 vdd vss bit_switch
xbp3 bp3 vinp refp refn smp conv dp3 vdd vss bit_switch
xbp2 bp2 vinp refp refn smp conv dp2 vdd vss bit_switch
xbp1 bp1 vinp refp refn smp conv dp1 vdd vss bit_switch
xbp0 bp0 vinp refp refn smp conv dp0 vdd vss bit_switch
* dummy unit of the p side always goes to refn
xbpd bpd vinp refp refn smp conv vss vdd vss bit_switch
xcdacp top_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd vss cdac
xtopp top_p vcm smp_top vdd vss topplate_switch

* N SIDE
xbn9 bn9 vinn refp refn smp conv dn9 vdd vss bit_switch
xbn8 bn8 vinn refp refn smp conv dn8 vdd vss bit_switch
xbn7 bn7 vinn refp refn smp conv dn7 vdd vss bit_switch
xbn6 bn6 vinn refp refn smp conv dn6 vdd vss bit_switch
xbn5 bn5 vinn refp refn smp conv dn5 vdd vss bit_switch
xbn4 bn4 vinn refp refn smp conv dn4 vdd vss bit_switch
xbn3 bn3 vinn refp refn smp conv dn3 vdd vss bit_switch
xbn2 bn2 vinn refp refn smp conv dn2 vdd vss bit_switch
xbn1 bn1 vinn refp refn smp conv dn1 vdd vss bit_switch
xbn0 bn0 vinn refp refn smp conv dn0 vdd vss bit_switch
* dummy unit of the n side always goes to refp
xbnd bnd vinn refp refn smp conv vdd vdd vss bit_switch
xcdacn top_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vss cdac
xtopn top_n vcm smp_top vdd vss topplate_switch

* COMPARATOR
* inp faces the n side, so q = 1 keeps the bit
xcmp top_n top_p clkc cmp cmpb vdd vss comparator

* ESTIMATED WIRE LOADS
* trunk from each drawn array to its top-plate switch and the comparator
Cw_top_p top_p vss 60f
Cw_top_n top_n vss 60f
* reference and input trunks run past 11 switches a side
Cw_refp refp vss 80f
Cw_refn refn vss 80f
Cw_vinp vinp vss 40f
Cw_vinn vinn vss 40f
Cw_vcm vcm vss 30f
.ends sar_frontend
