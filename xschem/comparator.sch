v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=out}
T {comparator.sch  5T comparator with skewed output inverter} -400 -700 0 0 0.3 0.3 {}
T {MT tail, two 2u/2u units, 20 uA} 250 580 0 0 0.2 0.2 {}
T {ME removes the tail current while en is low} 250 380 0 0 0.2 0.2 {}
T {MN1, MN2 pair in strong inversion, a low tail node keeps them saturated up to vcm 1.2 V} 50 180 0 0 0.2 0.2 {}
T {MP1, MP2 mirror load, wide so dm sits near vdd - VTp} 450 -20 0 0 0.2 0.2 {}
T {MPU holds o5 high while en is low, so out is 0} -350 -20 0 0 0.2 0.2 {}
T {MPI as MP2 against one tail unit: the inverter trips where o5 equals dm} 850 -20 0 0 0.2 0.2 {}
T {MNI 10 uA pull-down, none while o5 is high} 850 180 0 0 0.2 0.2 {}
T {estimated wire loads} 1200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l1 lab=tl}
C {devices/lab_pin.sym} 180 600 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 220 630 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=ME l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 430 0 0 {name=l7 lab=tl}
C {devices/lab_pin.sym} 220 400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=o5}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 lab=dm}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=inm}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=dm}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=dm}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 lab=o5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=dm}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 0 {name=l25 lab=o5}
C {devices/lab_pin.sym} -420 0 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -380 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPI l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=o5}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNI l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l39 lab=dm}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l41 lab=o5}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 200 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l44 lab=vss}
