* gain_cell, extracted by Magic
.subckt gain_cell vdd vss g n1 n1b xa xb d vb2 vb4 rf_pre_layout=1
X0 n1 g_feed vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout={rf_pre_layout} rfmode=1
X1 ng3 ng4 vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss ng2_feed xa vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=6.5u l=0.13u pre_layout={rf_pre_layout} rfmode=1
X3 xb ng3s_feed d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout={rf_pre_layout} rfmode=1
X4 ng3 vdd vss rppd l=1.54u w=10u
rfeed_g g g_feed 1.25
rfeed_ng2 ng2 ng2_feed 0.75
rfeed_ng3s ng3s ng3s_feed 2.5
.ends
