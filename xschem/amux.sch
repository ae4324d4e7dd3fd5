v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=in0}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=in1}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=in2}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=in3}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=sel0}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=sel1}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=sel0_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=sel0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 lab=vdd}
T {MI0P select inverter, 2:1 for a mid threshold} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=sel0_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=sel0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l18 lab=vss}
T {MI0N select inverter} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=sel1_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=sel1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
T {MI1P select inverter, 2:1 for a mid threshold} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l23 lab=sel1_b}
C {devices/lab_pin.sym} 280 300 0 0 {name=l24 lab=sel1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l26 lab=vss}
T {MI1N select inverter} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MD0P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l27 lab=on0_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 20 670 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l30 lab=vdd}
T {MD0P0 decoder NAND3, minimum size as the select is static} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MD0P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l31 lab=on0_b}
C {devices/lab_pin.sym} 280 700 0 0 {name=l32 lab=sel1_b}
C {devices/lab_pin.sym} 320 670 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 320 700 0 0 {name=l34 lab=vdd}
T {MD0P1 decoder NAND3, minimum size as the select is static} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MD0P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l35 lab=on0_b}
C {devices/lab_pin.sym} 580 700 0 0 {name=l36 lab=sel0_b}
C {devices/lab_pin.sym} 620 670 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 620 700 0 0 {name=l38 lab=vdd}
T {MD0P2 decoder NAND3, minimum size as the select is static} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MD0N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l39 lab=on0_b}
C {devices/lab_pin.sym} 880 700 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 920 730 0 0 {name=l41 lab=d0a}
C {devices/lab_pin.sym} 920 700 0 0 {name=l42 lab=vss}
T {MD0N0 decoder NAND3 stack} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MD0N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l43 lab=d0a}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l44 lab=sel1_b}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l45 lab=d0b}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l46 lab=vss}
T {MD0N1 decoder NAND3 stack} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MD0N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l47 lab=d0b}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l48 lab=sel0_b}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l50 lab=vss}
T {MD0N2 decoder NAND3 stack} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MG0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l51 lab=on0}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l52 lab=on0_b}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l54 lab=vdd}
T {MG0P gate driver for MS0N} 1840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MG0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l55 lab=on0}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l56 lab=on0_b}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l58 lab=vss}
T {MG0N gate driver for MS0N} 2140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MS0N l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l60 lab=on0}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l61 lab=in0}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l62 lab=vss}
T {MS0N switch, 80u for Ron of 1.3 kohm at slow near 0.57 V} 2440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 700 0 0 {name=MS0P l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 730 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l64 lab=on0_b}
C {devices/lab_pin.sym} 2720 670 0 0 {name=l65 lab=in0}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l66 lab=vdd}
T {MS0P switch, as wide as MS0N where both are weak} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 700 0 0 {name=CW0A model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l67 lab=on0_b}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l68 lab=vss}
T {CW0A wire} 3030 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 700 0 0 {name=CW0B model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l69 lab=on0}
C {devices/lab_pin.sym} 3200 730 0 0 {name=l70 lab=vss}
T {CW0B wire} 3230 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MD1P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l71 lab=on1_b}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l72 lab=en}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l74 lab=vdd}
T {MD1P0 decoder NAND3, minimum size as the select is static} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MD1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l75 lab=on1_b}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l76 lab=sel1_b}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l78 lab=vdd}
T {MD1P1 decoder NAND3, minimum size as the select is static} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MD1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l79 lab=on1_b}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l80 lab=sel0}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l82 lab=vdd}
T {MD1P2 decoder NAND3, minimum size as the select is static} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MD1N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l83 lab=on1_b}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l85 lab=d1a}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l86 lab=vss}
T {MD1N0 decoder NAND3 stack} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MD1N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l87 lab=d1a}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l88 lab=sel1_b}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l89 lab=d1b}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l90 lab=vss}
T {MD1N1 decoder NAND3 stack} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MD1N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l91 lab=d1b}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l92 lab=sel0}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l94 lab=vss}
T {MD1N2 decoder NAND3 stack} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MG1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l95 lab=on1}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l96 lab=on1_b}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l98 lab=vdd}
T {MG1P gate driver for MS1N} 1840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MG1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l99 lab=on1}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l100 lab=on1_b}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l102 lab=vss}
T {MG1N gate driver for MS1N} 2140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MS1N l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l103 lab=out}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l104 lab=on1}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=l105 lab=in1}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=l106 lab=vss}
T {MS1N switch, 80u for Ron of 1.3 kohm at slow near 0.57 V} 2440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1100 0 0 {name=MS1P l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=l107 lab=out}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l108 lab=on1_b}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l109 lab=in1}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l110 lab=vdd}
T {MS1P switch, as wide as MS1N where both are weak} 2740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1100 0 0 {name=CW1A model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l111 lab=on1_b}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l112 lab=vss}
T {CW1A wire} 3030 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1100 0 0 {name=CW1B model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 1070 0 0 {name=l113 lab=on1}
C {devices/lab_pin.sym} 3200 1130 0 0 {name=l114 lab=vss}
T {CW1B wire} 3230 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MD2P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l115 lab=on2_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l118 lab=vdd}
T {MD2P0 decoder NAND3, minimum size as the select is static} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MD2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l119 lab=on2_b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l120 lab=sel1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l122 lab=vdd}
T {MD2P1 decoder NAND3, minimum size as the select is static} 340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MD2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l123 lab=on2_b}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l124 lab=sel0_b}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l126 lab=vdd}
T {MD2P2 decoder NAND3, minimum size as the select is static} 640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MD2N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l127 lab=on2_b}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l128 lab=en}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l129 lab=d2a}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l130 lab=vss}
T {MD2N0 decoder NAND3 stack} 940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MD2N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l131 lab=d2a}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l132 lab=sel1}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l133 lab=d2b}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l134 lab=vss}
T {MD2N1 decoder NAND3 stack} 1240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MD2N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l135 lab=d2b}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l136 lab=sel0_b}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l138 lab=vss}
T {MD2N2 decoder NAND3 stack} 1540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MG2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l139 lab=on2}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l140 lab=on2_b}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l142 lab=vdd}
T {MG2P gate driver for MS2N} 1840 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l143 lab=on2}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l144 lab=on2_b}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l146 lab=vss}
T {MG2N gate driver for MS2N} 2140 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MS2N l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l147 lab=out}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l148 lab=on2}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l149 lab=in2}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l150 lab=vss}
T {MS2N switch, 80u for Ron of 1.3 kohm at slow near 0.57 V} 2440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1500 0 0 {name=MS2P l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l151 lab=out}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l152 lab=on2_b}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l153 lab=in2}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l154 lab=vdd}
T {MS2P switch, as wide as MS2N where both are weak} 2740 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1500 0 0 {name=CW2A model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l155 lab=on2_b}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l156 lab=vss}
T {CW2A wire} 3030 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1500 0 0 {name=CW2B model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 1470 0 0 {name=l157 lab=on2}
C {devices/lab_pin.sym} 3200 1530 0 0 {name=l158 lab=vss}
T {CW2B wire} 3230 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MD3P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l159 lab=on3_b}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l160 lab=en}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l162 lab=vdd}
T {MD3P0 decoder NAND3, minimum size as the select is static} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MD3P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l163 lab=on3_b}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l164 lab=sel1}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l166 lab=vdd}
T {MD3P1 decoder NAND3, minimum size as the select is static} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MD3P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l167 lab=on3_b}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l168 lab=sel0}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l170 lab=vdd}
T {MD3P2 decoder NAND3, minimum size as the select is static} 640 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MD3N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l171 lab=on3_b}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l172 lab=en}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l173 lab=d3a}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l174 lab=vss}
T {MD3N0 decoder NAND3 stack} 940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MD3N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l175 lab=d3a}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l176 lab=sel1}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l177 lab=d3b}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l178 lab=vss}
T {MD3N1 decoder NAND3 stack} 1240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MD3N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l179 lab=d3b}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l180 lab=sel0}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l182 lab=vss}
T {MD3N2 decoder NAND3 stack} 1540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MG3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l183 lab=on3}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l184 lab=on3_b}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l186 lab=vdd}
T {MG3P gate driver for MS3N} 1840 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MG3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1870 0 0 {name=l187 lab=on3}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l188 lab=on3_b}
C {devices/lab_pin.sym} 2120 1930 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 2120 1900 0 0 {name=l190 lab=vss}
T {MG3N gate driver for MS3N} 2140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1900 0 0 {name=MS3N l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l192 lab=on3}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l193 lab=in3}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l194 lab=vss}
T {MS3N switch, 80u for Ron of 1.3 kohm at slow near 0.57 V} 2440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1900 0 0 {name=MS3P l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1930 0 0 {name=l195 lab=out}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l196 lab=on3_b}
C {devices/lab_pin.sym} 2720 1870 0 0 {name=l197 lab=in3}
C {devices/lab_pin.sym} 2720 1900 0 0 {name=l198 lab=vdd}
T {MS3P switch, as wide as MS3N where both are weak} 2740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1900 0 0 {name=CW3A model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 1870 0 0 {name=l199 lab=on3_b}
C {devices/lab_pin.sym} 3000 1930 0 0 {name=l200 lab=vss}
T {CW3A wire} 3030 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1900 0 0 {name=CW3B model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 1870 0 0 {name=l201 lab=on3}
C {devices/lab_pin.sym} 3200 1930 0 0 {name=l202 lab=vss}
T {CW3B wire} 3230 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l203 lab=out}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l204 lab=vss}
T {CW4 wire along the four switches} 1230 -50 0 0 0.2 0.2 {}
