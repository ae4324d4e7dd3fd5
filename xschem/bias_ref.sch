v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=ibias}
T {bias_ref.sch  VGS/R reference, 50 uA out of ibias} -400 -700 0 0 0.3 0.3 {}
T {MP0 mirror diode, small gate area keeps the pg pole high} 50 -20 0 0 0.2 0.2 {}
T {MP1 feeds M1, 1:1} 450 -20 0 0 0.2 0.2 {}
T {MP2 feeds R1, 1:1} 850 -20 0 0 0.2 0.2 {}
T {MP3 output, 1:1, sources 50 uA out of ibias} 1250 -20 0 0 0.2 0.2 {}
T {MN1 sets the current, I = VGS1 / R1, moderate inversion} 450 280 0 0 0.2 0.2 {}
T {MN2 closes the loop, gain stage on node na} 50 280 0 0 0.2 0.2 {}
T {RS2 degenerates MN2 to 0.3 mS, sets the loop bandwidth with C1} 30 580 0 0 0.2 0.2 {}
T {R1 rppd, VGS1 / 50 uA; tracks the MOS corner so the spread stays small} 830 280 0 0 0.2 0.2 {}
T {C1 4 pF, dominant pole on na, phase margin 66 deg or more} 1230 280 0 0 0.2 0.2 {}
T {MS3, MS4 weak pull-up, about 0.3 uA once started} 50 880 0 0 0.2 0.2 {}
T {MS2 holds st low while nx carries VGS1} 450 880 0 0 0.2 0.2 {}
T {MS1 kick, pulls pg low while the loop is off} 850 880 0 0 0.2 0.2 {}
T {estimated wire loads} 1500 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=na}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=nx}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=na}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=nx}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=na}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=ns}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS2 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 lab=ns}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l27 lab=nx}
C {devices/lab_pin.sym} 800 330 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l29 lab=na}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l31 lab=st}
C {devices/lab_pin.sym} -20 900 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 870 0 0 {name=l33 lab=su}
C {devices/lab_pin.sym} 20 900 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l35 lab=su}
C {devices/lab_pin.sym} -20 700 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 20 670 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l39 lab=st}
C {devices/lab_pin.sym} 380 900 0 0 {name=l40 lab=nx}
C {devices/lab_pin.sym} 420 930 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l43 lab=pg}
C {devices/lab_pin.sym} 780 900 0 0 {name=l44 lab=st}
C {devices/lab_pin.sym} 820 930 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l47 lab=pg}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l49 lab=na}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1740 270 0 0 {name=l51 lab=nx}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1860 270 0 0 {name=l53 lab=st}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l55 lab=ns}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l56 lab=vss}
