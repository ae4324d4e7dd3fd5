* cmp_dc: comparator offset and levels at vcm 0.9, 1.05 and 1.2 V

* ----------------------------------------------------------------------------
* Supplies and tail bias
* ----------------------------------------------------------------------------
Vsup     sup   0     {vdd}
Rsup     sup   vdd   0.5
Vss      vss   0     0
Rbias    vdd   nbias 73k
XMbias   nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1

* ----------------------------------------------------------------------------
* Enable, 50 ohm and 1 ns edges
* ----------------------------------------------------------------------------
Ven      ens   0     pwl(0 {vdd}  19u {vdd}  19.001u 0)
Ren      ens   en    50

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* inp: -100 mV until 1 us, up to +100 mV at 7 us, back to -100 mV at 14 us,
* vdd + 0.2 V from 15 us, 0.5 V from 17 us, vdd + 0.2 V from 19 us
.param dv = 100m
.param tr = 10n
Vm1      m1s   0     0.90
Vm2      m2s   0     1.05
Vm3      m3s   0     1.20
Vp1      p1s   0     pwl(0 {0.90-dv}  1u {0.90-dv}  7u {0.90+dv}  8u {0.90+dv}  14u {0.90-dv}
+                        15u {0.90-dv}  {15u+tr} {vdd+0.2}  17u {vdd+0.2}  {17u+tr} 0.5
+                        19u 0.5  {19u+tr} {vdd+0.2})
Vp2      p2s   0     pwl(0 {1.05-dv}  1u {1.05-dv}  7u {1.05+dv}  8u {1.05+dv}  14u {1.05-dv}
+                        15u {1.05-dv}  {15u+tr} {vdd+0.2}  17u {vdd+0.2}  {17u+tr} 0.5
+                        19u 0.5  {19u+tr} {vdd+0.2})
Vp3      p3s   0     pwl(0 {1.20-dv}  1u {1.20-dv}  7u {1.20+dv}  8u {1.20+dv}  14u {1.20-dv}
+                        15u {1.20-dv}  {15u+tr} {vdd+0.2}  17u {vdd+0.2}  {17u+tr} 0.5
+                        19u 0.5  {19u+tr} {vdd+0.2})
Rm1      m1s   inm1  1k
Rm2      m2s   inm2  1k
Rm3      m3s   inm3  1k
Rp1      p1s   inp1  1k
Rp2      p2s   inp2  1k
Rp3      p3s   inp3  1k

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
Xc1      vdd vss inp1 inm1 en nbias out1 comparator
Xc2      vdd vss inp2 inm2 en nbias out2 comparator
Xc3      vdd vss inp3 inm3 en nbias out3 comparator
Cl1      out1  vss   10f
Cl2      out2  vss   10f
Cl3      out3  vss   10f

.option method=gear reltol=1e-4

.control
save v(vdd) v(inp1) v(inp2) v(inp3) v(inm1) v(inm2) v(inm3) v(out1) v(out2) v(out3)
+    v(xc1.o5) v(xc2.o5) v(xc3.o5)
tran 2n 21u 0 10n
meas tran vddm avg v(vdd) from=0.5u to=1u
let half = vddm / 2

* vcm level 1
let dif1 = v(inp1) - v(inm1)
meas tran up_1   find dif1 when v(out1)=$&half rise=1 from=1u to=8u
meas tran dn_1   find dif1 when v(out1)=$&half fall=1 from=8u to=15u
meas tran thr_1  find v(xc1.o5) when v(out1)=$&half rise=1 from=1u to=8u
meas tran lo5_1  avg v(xc1.o5) from=16.5u to=17u
meas tran hi5_1  avg v(xc1.o5) from=18.5u to=19u
meas tran o1_1   avg v(out1) from=16.5u to=17u
meas tran o0_1   avg v(out1) from=18.5u to=19u
meas tran off_1  avg v(out1) from=20.5u to=21u

* vcm level 2
let dif2 = v(inp2) - v(inm2)
meas tran up_2   find dif2 when v(out2)=$&half rise=1 from=1u to=8u
meas tran dn_2   find dif2 when v(out2)=$&half fall=1 from=8u to=15u
meas tran thr_2  find v(xc2.o5) when v(out2)=$&half rise=1 from=1u to=8u
meas tran lo5_2  avg v(xc2.o5) from=16.5u to=17u
meas tran hi5_2  avg v(xc2.o5) from=18.5u to=19u
meas tran o1_2   avg v(out2) from=16.5u to=17u
meas tran o0_2   avg v(out2) from=18.5u to=19u
meas tran off_2  avg v(out2) from=20.5u to=21u

* vcm level 3
let dif3 = v(inp3) - v(inm3)
meas tran up_3   find dif3 when v(out3)=$&half rise=1 from=1u to=8u
meas tran dn_3   find dif3 when v(out3)=$&half fall=1 from=8u to=15u
meas tran thr_3  find v(xc3.o5) when v(out3)=$&half rise=1 from=1u to=8u
meas tran lo5_3  avg v(xc3.o5) from=16.5u to=17u
meas tran hi5_3  avg v(xc3.o5) from=18.5u to=19u
meas tran o1_3   avg v(out3) from=16.5u to=17u
meas tran o0_3   avg v(out3) from=18.5u to=19u
meas tran off_3  avg v(out3) from=20.5u to=21u

* mean of both ramp directions, which cancels the delay
let offset_cm0v9_mv  = (up_1 + dn_1) / 2 * 1e3
let offset_cm1v05_mv = (up_2 + dn_2) / 2 * 1e3
let offset_cm1v2_mv  = (up_3 + dn_3) / 2 * 1e3
echo "offset_cm0v9_mv = $&offset_cm0v9_mv"
echo "offset_cm1v05_mv = $&offset_cm1v05_mv"
echo "offset_cm1v2_mv = $&offset_cm1v2_mv"
echo "inv_threshold_cm0v9_v = $&thr_1"
echo "inv_threshold_cm1v05_v = $&thr_2"
echo "inv_threshold_cm1v2_v = $&thr_3"
echo "o5_low_cm0v9_v = $&lo5_1"
echo "o5_low_cm1v05_v = $&lo5_2"
echo "o5_low_cm1v2_v = $&lo5_3"
echo "o5_high_cm0v9_v = $&hi5_1"
echo "o5_high_cm1v05_v = $&hi5_2"
echo "o5_high_cm1v2_v = $&hi5_3"
echo "out_high_cm0v9_v = $&o1_1"
echo "out_high_cm1v05_v = $&o1_2"
echo "out_high_cm1v2_v = $&o1_3"
echo "out_low_cm0v9_v = $&o0_1"
echo "out_low_cm1v05_v = $&o0_2"
echo "out_low_cm1v2_v = $&o0_3"
echo "out_en_low_cm0v9_v = $&off_1"
echo "out_en_low_cm1v05_v = $&off_2"
echo "out_en_low_cm1v2_v = $&off_3"

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc

.end
