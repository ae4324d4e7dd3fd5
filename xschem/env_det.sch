v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 lab=vss}
T {M1 diode, near weak inversion at 10 uA (gm/Id 22/V) with 6 fF at in} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l13 lab=vss}
T {M2 sink, same size as the nbias diode, so 10 uA} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l15 lab=in}
T {R1 10 kohm from vdd, small drop keeps out above 0.4 V at slow} 430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1 model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l16 lab=out}
C {devices/lab_pin.sym} 400 330 0 0 {name=l17 lab=vss}
T {C1 0.35 pF hold, 6.4 ns at slow with the mux load} 430 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 800 30 0 0 {name=l19 lab=vss}
T {C2 wire at in} 830 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l20 lab=out}
C {devices/lab_pin.sym} 800 330 0 0 {name=l21 lab=vss}
T {C3 wire at out} 830 250 0 0 0.2 0.2 {}
