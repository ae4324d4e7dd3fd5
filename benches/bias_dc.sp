* bias_dc: reference, DAC and bias outputs at one corner

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsup     sup   0     {vdd}
Rsup     sup   vdd   0.5
Viddref  vdd   vddr  0
Viddmir  vdd   vddm  0
Vss      vss   0     0

* ----------------------------------------------------------------------------
* Code and test mode, 50 ohm and 1 ns edges
* ----------------------------------------------------------------------------
* Code 0111 until 6 us, 0000 until 8 us, 1111 until 10 us, then 0111 again.
* Test mode ends at 10 us.
Vc0      c0s   0     pwl(0 {vdd}  6u {vdd}  6.001u 0  8u 0  8.001u {vdd})
Vc1      c1s   0     pwl(0 {vdd}  6u {vdd}  6.001u 0  8u 0  8.001u {vdd})
Vc2      c2s   0     pwl(0 {vdd}  6u {vdd}  6.001u 0  8u 0  8.001u {vdd})
Vc3      c3s   0     pwl(0 0      8u 0      8.001u {vdd}  10u {vdd}  10.001u 0)
Vten     tens  0     pwl(0 {vdd}  10u {vdd} 10.001u 0)
Rc0      c0s   code0 50
Rc1      c1s   code1 50
Rc2      c2s   code2 50
Rc3      c3s   code3 50
Rten     tens  ten   50

* ----------------------------------------------------------------------------
* Bias chain
* ----------------------------------------------------------------------------
Xref     vddr vss iref_out bias_ref
Viref    iref_out ibias 0
Xmir     vddm vss ibias code0 code1 code2 code3 ten vb1 vb2 vb4 vb2r vb4r
+        ihalf vcm nb_det nb_cmp hsink bias_mirror

* Half-step output held at 0.9 V, then 0.8 V, vdd - 0.14 V, vdd - 0.09 V and
* vdd - 0.14 V again. The source is reversed to sink from 9 to 10 us.
Vhalf    ihalf 0     pwl(0 0.9  3u 0.9  3.001u 0.8  4u 0.8  4.001u {vdd-0.14}
+                        5u {vdd-0.14}  5.001u {vdd-0.09}  6u {vdd-0.09}  6.001u {vdd-0.14})
Vhs      hss   0     pwl(0 0  9u 0  9.001u {vdd}  10u {vdd}  10.001u 0)
Rhs      hss   hsink 50

* ----------------------------------------------------------------------------
* Copies of the cell devices
* ----------------------------------------------------------------------------
XRg1     vb1   g1    vss rppd w=1e-6 l=38e-6 m=1 b=0
XRg2     vb2   g2    vss rppd w=1e-6 l=38e-6 m=1 b=0
XRg4     vb4   g4    vss rppd w=1e-6 l=38e-6 m=1 b=0
XM1      d1    g1    vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=25 rfmode=1
XM2      d2    g2    vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 m=16 rfmode=1
XM4      d4    g4    vss vss sg13_lv_nmos w=32u  l=0.13u ng=16
Vd1      d1    0     0.9
Vd2      d2    0     0.45
Vd4      d4    0     1.0

* DAC probe, a copy of the DAC diode with its drain held at the diode's level
XPdac    pdac  xmir.dac vddm vddm sg13_lv_pmos w=52u l=1u ng=13
Edac     pdacs 0     xmir.dac 0 1
Vdac     pdac  pdacs 0

.option method=gear reltol=1e-4

.control
save i(viref) i(viddref) i(viddmir) i(vhalf) i(vd1) i(vd2) i(vd4) i(vdac)
+    v(vb1) v(vb2) v(vb4) v(vb2r) v(vb4r) v(vcm) v(nb_det) v(nb_cmp) v(vdd)
tran 2n 12u 0 20n

* code 0111, test mode
meas tran iref    avg i(viref)   from=2.5u to=3u
meas tran idac7   avg i(vdac)    from=2.5u to=3u
meas tran vb1_7   avg v(vb1)     from=2.5u to=3u
meas tran vb2_7   avg v(vb2)     from=2.5u to=3u
meas tran vb4_7   avg v(vb4)     from=2.5u to=3u
meas tran vb2r_on avg v(vb2r)    from=2.5u to=3u
meas tran vb4r_on avg v(vb4r)    from=2.5u to=3u
meas tran im1_7   avg i(vd1)     from=2.5u to=3u
meas tran im2_7   avg i(vd2)     from=2.5u to=3u
meas tran im4_7   avg i(vd4)     from=2.5u to=3u
meas tran ih09    avg i(vhalf)   from=2.5u to=3u
meas tran ih08    avg i(vhalf)   from=3.5u to=4u
meas tran ih_cm   avg i(vhalf)   from=4.5u to=5u
meas tran ih_top  avg i(vhalf)   from=5.5u to=6u
meas tran vcm7    avg v(vcm)     from=2.5u to=3u
meas tran vsup7   avg v(vdd)     from=2.5u to=3u
meas tran nbdet   avg v(nb_det)  from=2.5u to=3u
meas tran nbcmp   avg v(nb_cmp)  from=2.5u to=3u
meas tran iref_t  avg i(viddref) from=2.5u to=3u
meas tran imir_t  avg i(viddmir) from=2.5u to=3u

* code 0000 and 1111
meas tran idac0   avg i(vdac)    from=7.5u to=8u
meas tran im2_0   avg i(vd2)     from=7.5u to=8u
meas tran idac15  avg i(vdac)    from=9.5u to=10u
meas tran im2_15  avg i(vd2)     from=9.5u to=10u
meas tran ih_snk  avg i(vhalf)   from=9.5u to=10u

* code 0111, normal mode
meas tran iref_n  avg i(viddref) from=11.5u to=12u
meas tran imir_n  avg i(viddmir) from=11.5u to=12u
meas tran ih_off  avg i(vhalf)   from=11.5u to=12u
meas tran vb2r_of avg v(vb2r)    from=11.5u to=12u
meas tran vb4r_of avg v(vb4r)    from=11.5u to=12u

let iref_ua          = iref * 1e6
let iref_dev_pct     = (iref_ua / 50 - 1) * 100
let idac_code0_ua    = idac0 * 1e6
let idac_code7_ua    = idac7 * 1e6
let idac_code15_ua   = idac15 * 1e6
let vb1_code7_v      = vb1_7
let vb2_code7_v      = vb2_7
let vb4_code7_v      = vb4_7
let i_m1_code7_ma    = -im1_7 * 1e3
let i_m2_code7_ma    = -im2_7 * 1e3
let i_m4_code7_ma    = -im4_7 * 1e3
let i_m2_code0_ma    = -im2_0 * 1e3
let i_m2_code15_ma   = -im2_15 * 1e3
let i_m2_code7_err_pct = (i_m2_code7_ma / 5.0 - 1) * 100
let ihalf_0v9_ua     = ih09 * 1e6
let ihalf_0v8_ua     = ih08 * 1e6
let ihalf_vcm_ua     = ih_cm * 1e6
let ihalf_top_ua     = ih_top * 1e6
let ihalf_off_ua     = ih_off * 1e6
let ihalf_sink_ua    = -ih_snk * 1e6
let ihalf_spread_pct = (ihalf_0v8_ua - ihalf_vcm_ua) / ihalf_0v9_ua * 100
let vcm_v            = vcm7
let vcm_error_mv     = (vcm7 - (vsup7 - 0.14)) * 1e3
let vb2r_on_v        = vb2r_on
let vb4r_on_v        = vb4r_on
let vb2r_off_v       = vb2r_of
let vb4r_off_v       = vb4r_of
let nb_det_v         = nbdet
let nb_cmp_v         = nbcmp
let idd_test_ma      = (iref_t + imir_t) * 1e3
let idd_normal_ma    = (iref_n + imir_n) * 1e3

echo "iref_ua = $&iref_ua"
echo "iref_dev_pct = $&iref_dev_pct"
echo "idac_code0_ua = $&idac_code0_ua"
echo "idac_code7_ua = $&idac_code7_ua"
echo "idac_code15_ua = $&idac_code15_ua"
echo "vb1_code7_v = $&vb1_code7_v"
echo "vb2_code7_v = $&vb2_code7_v"
echo "vb4_code7_v = $&vb4_code7_v"
echo "i_m1_code7_ma = $&i_m1_code7_ma"
echo "i_m2_code7_ma = $&i_m2_code7_ma"
echo "i_m4_code7_ma = $&i_m4_code7_ma"
echo "i_m2_code0_ma = $&i_m2_code0_ma"
echo "i_m2_code15_ma = $&i_m2_code15_ma"
echo "i_m2_code7_err_pct = $&i_m2_code7_err_pct"
echo "ihalf_0v9_ua = $&ihalf_0v9_ua"
echo "ihalf_0v8_ua = $&ihalf_0v8_ua"
echo "ihalf_vcm_ua = $&ihalf_vcm_ua"
echo "ihalf_top_ua = $&ihalf_top_ua"
echo "ihalf_spread_pct = $&ihalf_spread_pct"
echo "ihalf_off_ua = $&ihalf_off_ua"
echo "ihalf_sink_ua = $&ihalf_sink_ua"
echo "vcm_v = $&vcm_v"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vb2r_on_v = $&vb2r_on_v"
echo "vb4r_on_v = $&vb4r_on_v"
echo "vb2r_off_v = $&vb2r_off_v"
echo "vb4r_off_v = $&vb4r_off_v"
echo "nb_det_v = $&nb_det_v"
echo "nb_cmp_v = $&nb_cmp_v"
echo "idd_test_ma = $&idd_test_ma"
echo "idd_normal_ma = $&idd_normal_ma"

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc

.end
