* gain_cell
.subckt gain_cell vdd vss g n1 n1b xa xb d vb2 vb4
XM1 n1 g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=27 rfmode=1
XM2 xa ng2 vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 m=16 rfmode=1
