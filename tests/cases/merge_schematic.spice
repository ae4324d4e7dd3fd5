**.subckt cell vdd vss g d s
XMA d g s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 rfmode=1
XMP vdd g vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XR d vdd vss rppd w=10u l=3.58u m=1 b=0
**.ends
