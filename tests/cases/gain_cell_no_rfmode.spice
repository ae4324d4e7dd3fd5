* gain_cell
.subckt gain_cell vdd vss g n1 n1b xa xb d vb2 vb4
XM1 n1 g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=27 rfmode=1
XM2 xa ng2 vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 m=16
XM3 d ng3s xb vss sg13_lv_nmos w=5u l=0.13u ng=1 m=36
+ rfmode=1
XM4 ng3 ng4 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XRL1 vdd n1 vss rppd w=20u l=5.77u m=1 b=0
.ends
