* dac_unit: DAC unit current of bias_mirror from a 50 uA reference

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
Vsup     sup   0     {vdd}
Rsup     sup   vdd   0.5
Vss      vss   0     0
Iref     vdd   ibias 50u

* ----------------------------------------------------------------------------
* Code, 50 ohm and 1 ns edges, test mode off
* ----------------------------------------------------------------------------
* Code 0111 until 3 us, 0000 until 5 us, then 1111.
Vc0      c0s   0     pwl(0 {vdd}  3u {vdd}  3.001u 0  5u 0  5.001u {vdd})
Vc1      c1s   0     pwl(0 {vdd}  3u {vdd}  3.001u 0  5u 0  5.001u {vdd})
Vc2      c2s   0     pwl(0 {vdd}  3u {vdd}  3.001u 0  5u 0  5.001u {vdd})
Vc3      c3s   0     pwl(0 0      5u 0      5.001u {vdd})
Rc0      c0s   code0 50
Rc1      c1s   code1 50
Rc2      c2s   code2 50
Rc3      c3s   code3 50
Rten     vss   ten   50

* ----------------------------------------------------------------------------
* Mirror and its loads
* ----------------------------------------------------------------------------
Xmir     vdd vss ibias code0 code1 code2 code3 ten vb1 vb2 vb4 vb2r vb4r
+        ihalf vcm nb_det nb_cmp vss bias_mirror
Vhalf    ihalf vss 0.9

* Gate resistors and devices of one cell, the replica on vb2r and vb4r
XRg1     vb1   g1    vss rppd w=1e-6 l=38e-6 m=1 b=0
XRg2     vb2   g2    vss rppd w=1e-6 l=38e-6 m=1 b=0
XRg4     vb4   g4    vss rppd w=1e-6 l=38e-6 m=1 b=0
XRr2     vb2r  r2    vss rppd w=1e-6 l=38e-6 m=1 b=0
XRr4     vb4r  r4    vss rppd w=1e-6 l=38e-6 m=1 b=0
XM1      d1    g1    vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=25 rfmode=1
XM2      d2    g2    vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 m=16 rfmode=1
XM4      d4    g4    vss vss sg13_lv_nmos w=32u  l=0.13u ng=16
XMr2     d2    r2    vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 m=16 rfmode=1
XMr4     d4    r4    vss vss sg13_lv_nmos w=32u  l=0.13u ng=16
Vd1      d1    0     0.9
Vd2      d2    0     0.45
Vd4      d4    0     1.0

* DAC probe, a copy of the DAC diode with its drain held at the diode's level
XPdac    pdac  xmir.dac vdd vdd sg13_lv_pmos w=52u l=1u ng=13
Edac     pdacs 0     xmir.dac 0 1
Vdac     pdac  pdacs 0

.option method=gear reltol=1e-4

.control
save i(vdac) v(xmir.dac)
tran 2n 7u 0 20n

meas tran idac7  avg i(vdac) from=2.5u to=3u
meas tran idac0  avg i(vdac) from=4.5u to=5u
meas tran idac15 avg i(vdac) from=6.5u to=7u
meas tran vdac7  avg v(xmir.dac) from=2.5u to=3u

* Unit current at the reset code, and the step from code 0000 to 1111
let dac_unit_ua    = idac7 / 25 * 1e6
let dac_step_ua    = (idac15 - idac0) / 15 * 1e6
let idac_code0_ua  = idac0 * 1e6
let idac_code15_ua = idac15 * 1e6
let vdac_code7_v   = vdac7

echo "dac_unit_ua = $&dac_unit_ua"
echo "dac_step_ua = $&dac_step_ua"
echo "idac_code0_ua = $&idac_code0_ua"
echo "idac_code15_ua = $&idac_code15_ua"
echo "vdac_code7_v = $&vdac_code7_v"

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc

.end
