v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=code0}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=code1}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=code2}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=code3}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=test_en}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=vb1}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=vb2}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=vb4}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=vb2r}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=vb4r}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=ihalf}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=vcm}
C {devices/iopin.sym} -400 -300 0 0 {name=p16 lab=nb_det}
C {devices/iopin.sym} -400 -280 0 0 {name=p17 lab=nb_cmp}
C {devices/iopin.sym} -400 -260 0 0 {name=p18 lab=half_sink}
T {bias_mirror.sch  bias DAC, gate biases, half step, vcm} -400 -700 0 0 0.3 0.3 {}
T {MN0 reference diode, 2 uA a finger sets I_u} 50 -20 0 0 0.2 0.2 {}
T {MB base leg, 18 units, window from the corner spread and 3 sigma} 450 180 0 0 0.2 0.2 {}
T {MSB always on, matches the switch drop of the binary legs} 450 -20 0 0 0.2 0.2 {}
T {MD0 binary leg, 1 unit} 850 180 0 0 0.2 0.2 {}
T {MW0 switch, code0} 850 -20 0 0 0.2 0.2 {}
T {MD1 binary leg, 2 units} 1250 180 0 0 0.2 0.2 {}
T {MW1 switch, code1} 1250 -20 0 0 0.2 0.2 {}
T {MD2 binary leg, 4 units} 1650 180 0 0 0.2 0.2 {}
T {MW2 switch, code2} 1650 -20 0 0 0.2 0.2 {}
T {MD3 binary leg, 8 units} 2050 180 0 0 0.2 0.2 {}
T {MW3 switch, code3} 2050 -20 0 0 0.2 0.2 {}
T {MPD DAC diode, I_u (18 + code)} 50 -320 0 0 0.2 0.2 {}
T {MO1 copy into the vb1 diode, 104 / 13 gives M1 5.6 mA with the stack at 5 mA} 450 -620 0 0 0.2 0.2 {}
T {MO2 copy into the vb2 diode, 325 / 13 sets 5.0 mA in M2 at code 0111} 850 -620 0 0 0.2 0.2 {}
T {MO4 copy into the vb4 diode, 8 / 13 sets 0.5 mA in M4} 1250 -620 0 0 0.2 0.2 {}
T {MV1 two M1 fingers apart, cell / diode = 27 / 2} 450 -420 0 0 0.2 0.2 {}
T {MV2 four M2 fingers apart, cell / diode = 16 / 4, quarters the threshold spread of one finger} 850 -420 0 0 0.2 0.2 {}
T {MV4 as M4 (2 um fingers, L 0.13), cell / diode = 12 / ng} 1250 -420 0 0 0.2 0.2 {}
T {1 pF each, keep RF from the cells off the diodes} 1600 -480 0 0 0.2 0.2 {}
T {MNB 5 units, 10 uA} 50 680 0 0 0.2 0.2 {}
T {MPB diode, 10 uA} 50 480 0 0 0.2 0.2 {}
T {MPB1 10 uA to nb_det} 450 480 0 0 0.2 0.2 {}
T {MPB2 10 uA to nb_cmp} 850 480 0 0 0.2 0.2 {}
T {MNDT diode as the detector sinks} 450 680 0 0 0.2 0.2 {}
T {MNCP diode as the comparator tail unit} 850 680 0 0 0.2 0.2 {}
T {MNH 8 units, 16 uA, settles ihalf within 0.5 us of test_en} 50 1280 0 0 0.2 0.2 {}
T {MPH diode, 144 / 25 gives half a cell unit} 50 1080 0 0 0.2 0.2 {}
T {MTH, MTHP gate switch, wide to keep its resistance out of MPHO's gate recovery} 450 1280 0 0 0.2 0.2 {}
T {MUH holds MPHO off outside test mode and while sinking} 850 1080 0 0 0.2 0.2 {}
T {MPHO half step, weak inversion so it holds down to 0.14 V across it} 1250 1080 0 0 0.2 0.2 {}
T {vb2 to the replica in test mode} 50 1780 0 0 0.2 0.2 {}
T {MZ2 replica off outside test mode} 450 1780 0 0 0.2 0.2 {}
T {vb4 to the replica in test mode} 850 1780 0 0 0.2 0.2 {}
T {MZ4 replica off outside test mode} 1250 1780 0 0 0.2 0.2 {}
T {local inverter} 1650 1580 0 0 0.2 0.2 {}
T {RT, RB vcm = 0.883 vdd, drain line level} 1630 480 0 0 0.2 0.2 {}
T {CCM holds vcm against comparator kick} 1930 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MB l=4u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSB l=0.13u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=dac}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=sb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MD0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l13 lab=s0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=dac}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=code0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=s0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MD1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MW1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=dac}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=code1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MD2 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MW2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=dac}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=code2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=s2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MD3 l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l37 lab=s3}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MW3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=dac}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=code3}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 lab=s3}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPD l=1u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l45 lab=dac}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l46 lab=dac}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MO1 l=1u w=416u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l49 lab=vb1}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l50 lab=dac}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MO2 l=1u w=1300u ng=325 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l53 lab=vb2}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l54 lab=dac}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MO4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l57 lab=vb4}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l58 lab=dac}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 -400 0 0 {name=MV1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l61 lab=vb1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l62 lab=vb1}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -400 0 0 {name=MV2 l=0.13u w=6.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l65 lab=vb2}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l66 lab=vb2}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MV4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l69 lab=vb4}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l70 lab=vb4}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=CV1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l73 lab=vb1}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CV2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l75 lab=vb2}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -400 0 0 {name=CV3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l77 lab=vb4}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNB l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l79 lab=pb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l80 lab=ibias}
C {devices/lab_pin.sym} 20 730 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l83 lab=pb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l84 lab=pb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPB1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l87 lab=nb_det}
C {devices/lab_pin.sym} 380 500 0 0 {name=l88 lab=pb}
C {devices/lab_pin.sym} 420 470 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 420 500 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPB2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l91 lab=nb_cmp}
C {devices/lab_pin.sym} 780 500 0 0 {name=l92 lab=pb}
C {devices/lab_pin.sym} 820 470 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 820 500 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNDT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l95 lab=nb_det}
C {devices/lab_pin.sym} 380 700 0 0 {name=l96 lab=nb_det}
C {devices/lab_pin.sym} 420 730 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNCP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l99 lab=nb_cmp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l100 lab=nb_cmp}
C {devices/lab_pin.sym} 820 730 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNH l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l103 lab=gh}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l104 lab=ibias}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPH l=1u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l107 lab=gh}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l108 lab=gh}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MTH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l111 lab=gh}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l112 lab=src_on}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l113 lab=ghs}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MTHP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l115 lab=ghs}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l116 lab=src_off}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l117 lab=gh}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MUH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l119 lab=ghs}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l120 lab=src_on}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPHO l=1u w=1440u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l123 lab=ihalf}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l124 lab=ghs}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l127 lab=vb2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l128 lab=test_en}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l129 lab=vb2r}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l131 lab=vb2r}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l132 lab=en_b}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l133 lab=vb2}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MZ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l135 lab=vb2r}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l136 lab=en_b}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l139 lab=vb4}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l140 lab=test_en}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l141 lab=vb4r}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MT4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l143 lab=vb4r}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l144 lab=en_b}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l145 lab=vb4}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MZ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l147 lab=vb4r}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l148 lab=en_b}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l151 lab=en_b}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l152 lab=test_en}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l155 lab=en_b}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l156 lab=test_en}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RT w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l160 lab=vcm}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RB1 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l161 lab=vcm}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l162 lab=rm}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RB2 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l163 lab=rm}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 700 0 0 {name=CCM model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l165 lab=vcm}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l166 lab=vss}
T {half_sink inverter, 1u/0.5u at L 0.13 as the test-mode switches, static logic only} 2050 1040 0 0 0.2 0.2 {}
T {src_off = test_en nand not half_sink, same minimum logic sizes} 2450 1040 0 0 0.2 0.2 {}
T {snk_on = test_en and half_sink, same minimum logic sizes} 2050 1540 0 0 0.2 0.2 {}
T {MSK half-step sink, 47 units at the switch drain level give half a cell unit} 2850 1780 0 0 0.2 0.2 {}
T {MSKW switch, a finger a unit as in the DAC} 2850 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MHSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l5010 lab=hs_b}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l5011 lab=half_sink}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l5012 lab=vdd}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l5013 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MHSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l5020 lab=hs_b}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l5021 lab=half_sink}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l5022 lab=vss}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l5023 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MSAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=l5030 lab=src_off}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l5031 lab=test_en}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l5032 lab=vdd}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=l5033 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MSBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=l5040 lab=src_off}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l5041 lab=hs_b}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=l5042 lab=vdd}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=l5043 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MSAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l5050 lab=src_off}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l5051 lab=test_en}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l5052 lab=srcn}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l5053 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=MSBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l5060 lab=srcn}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l5061 lab=hs_b}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l5062 lab=vss}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l5063 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1100 0 0 {name=MSIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1130 0 0 {name=l5070 lab=src_on}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l5071 lab=src_off}
C {devices/lab_pin.sym} 3220 1070 0 0 {name=l5072 lab=vdd}
C {devices/lab_pin.sym} 3220 1100 0 0 {name=l5073 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1270 0 0 {name=l5080 lab=src_on}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l5081 lab=src_off}
C {devices/lab_pin.sym} 3220 1330 0 0 {name=l5082 lab=vss}
C {devices/lab_pin.sym} 3220 1300 0 0 {name=l5083 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MKAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l5090 lab=snkp}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l5091 lab=en_b}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l5092 lab=vdd}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l5093 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MKBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l5100 lab=snk_on}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l5101 lab=hs_b}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l5102 lab=snkp}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l5103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MKAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l5110 lab=snk_on}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l5111 lab=en_b}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l5112 lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l5113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MKBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l5120 lab=snk_on}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l5121 lab=hs_b}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l5122 lab=vss}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l5123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MSKW l=0.13u w=47u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l5130 lab=ihalf}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l5131 lab=snk_on}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l5132 lab=sk}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l5133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MSK l=4u w=94u ng=47 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 0 {name=l5140 lab=sk}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l5141 lab=ibias}
C {devices/lab_pin.sym} 2820 1830 0 0 {name=l5142 lab=vss}
C {devices/lab_pin.sym} 2820 1800 0 0 {name=l5143 lab=vss}
