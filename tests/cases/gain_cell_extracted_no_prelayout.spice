* gain_cell, extracted by Magic
.subckt gain_cell vdd vss g n1 n1b xa xb d vb2 vb4
X0 n1 g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 ng3 ng4 vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss ng2 xa vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=6.5u l=0.13u rfmode=1
X3 xb ng3s d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1
X4 ng3 vdd vss rppd l=1.54u w=10u
.ends
