* cell, extracted by Magic
.subckt cell vdd vss g d s
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0 rfmode=1
X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
X2 vdd g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X3 d vdd vss rppd l=3.58u w=10u
Cw0 d vss 12.5f
.ends
