v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_cell.sch  inductively coupled CS stage and regulated cascode} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=n1}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=n1b}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=xa}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=xb}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=d}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=vb2}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=vb4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 0 0 0 {name=M1 w=2u l=0.13u ng=1 m=25 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {M1 25 x 2u single fingers at 5.2 mA, gm 28 mS; two fingers fewer than before pay for the booster current} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RL1 w=20u l=6.33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=n1}
T {RL1 82 ohm at the M1 drain, damps the pi interstage} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC w=32.9u l=32.9u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=ng2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=n1b}
T {CC 1.62 pF, bottom plate on n1b} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB2 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l9 lab=vb2}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l10 lab=ng2}
T {RB2 10 kohm, corner 8 MHz with CC} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 200 0 0 {name=M2 w=6.5u l=0.13u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l11 lab=xa}
C {devices/lab_pin.sym} 180 200 0 0 {name=l12 lab=ng2}
C {devices/lab_pin.sym} 220 230 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l14 lab=vss}
T {M2 16 x 6.5u/0.13u, WL 13.5 um2: VDSsat low enough for 100 mV margin at 1.08 V, replica match 1.1%} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 200 0 0 {name=M3 w=5u l=0.13u ng=1 m=40 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 580 200 0 0 {name=l16 lab=ng3s}
C {devices/lab_pin.sym} 620 230 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l18 lab=vss}
T {M3 40 x 5u, VGS3 low enough to leave room for the booster drop at slow; its drain is part of the line capacitance} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 200 0 0 {name=RST w=1u l=1.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l19 lab=ng3}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l20 lab=ng3s}
T {RST 20 ohm gate stopper} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M4 w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l21 lab=ng3}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 lab=ng4}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l24 lab=vss}
T {M4 booster, 16 x 2u at 0.70 mA; its drop in RL4 is taken from the M2 margin at slow} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 400 0 0 {name=RL4 w=3u l=17.2u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 200 430 0 0 {name=l26 lab=ng3}
T {RL4 rsil, 40 ohm at 27 C: lowest when cold, where the M2 margin binds, highest at fast, where the booster is weakest} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CB w=27.1u l=27.1u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l27 lab=ng4}
C {devices/lab_pin.sym} 600 430 0 0 {name=l28 lab=xa}
T {CB 1.1 pF, AC coupling of the booster input, bottom plate on xa} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RB4 w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l29 lab=vb4}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l30 lab=ng4}
T {RB4 20 kohm, corner 8 MHz with CB} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CN1 w=12.7u l=12.7u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l36 lab=vss}
T {CN1 245 fF with the M1 drain, first leg of the pi interstage, sized with Lm on the extracted view} 640 640 0 0 0.2 0.2 {}
T {Lm (n1 to n1b) and Ln (xa to xb) are outside the core.} -400 -300 0 0 0.2 0.2 {}
T {The booster senses xa through CB and drives the M3 gate through RST with nothing else on that node, so its loop works in band.} -400 -270 0 0 0.2 0.2 {}
