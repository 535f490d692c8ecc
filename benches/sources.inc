* SUPPLY AND BENCH REFERENCES
Vvdd vdd 0 {vdd}
Vrefp_wide refp_wide_src 0 {vrefp_wide}
Rrefp_wide refp_wide_src refp_wide 1k
Crefp_wide refp_wide 0 10p
Vrefn_wide refn_wide_src 0 {vrefn_wide}
Rrefn_wide refn_wide_src refn_wide 1k
Crefn_wide refn_wide 0 10p
Vrefp_narrow refp_narrow_src 0 {vrefp_narrow}
Rrefp_narrow refp_narrow_src refp_narrow 1k
Crefp_narrow refp_narrow 0 10p
Vrefn_narrow refn_narrow_src 0 {vrefn_narrow}
Rrefn_narrow refn_narrow_src refn_narrow 1k
Crefn_narrow refn_narrow 0 10p
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 1k
Cvcm vcm 0 10p

* PIN IMPEDANCES
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rnarrow narrow_src narrow 1k
Rauto auto_src auto_range 1k
Rrelease_sel1 release_sel1_src release_sel1 1k
Rrelease_sel0 release_sel0_src release_sel0 1k

* CONVERTER
xdut vdd 0 vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow clk rst_n narrow
+ auto_range release_sel1 release_sel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_narrow eoc angle_range

* OUTPUT LOADS
Cl9 dout9 0 10f
Cl8 dout8 0 10f
Cl7 dout7 0 10f
Cl6 dout6 0 10f
Cl5 dout5 0 10f
Cl4 dout4 0 10f
Cl3 dout3 0 10f
Cl2 dout2 0 10f
Cl1 dout1 0 10f
Cl0 dout0 0 10f
Cln dout_narrow 0 10f
Cle eoc 0 10f
