* cell_gm: transconductance of one gain cell at 3.1, 6 and 10.6 GHz
* ============================================================================
* cell_gm.sp            short-circuit Gm of one cell with its own bias
* ============================================================================
* The gate is driven from 25 ohm, the impedance the gate line presents, and
* biased from the mirror as in the amplifier. The drain is held at the drain
* line's DC level and shorted for AC, so Gm = i(vdrain) / v(g).

.include ../spice/da_core.sp

vsup    vdd 0 {vdd}
vcode0  code0 0 {vdd}
vcode1  code1 0 {vdd}
vcode2  code2 0 {vdd}
vcode3  code3 0 0
vten    ten 0 0
vdrain  d1 0 dc {vdd - 0.14} ac 0

vsig    sig 0 dc 0 ac 1
rsig    sig sigr 25
xcin    sigr g1 cap_cmim w=57.7u l=57.7u m=1
xrvb1   vb1 g1 0 rppd w=0.5u l=9.6u m=1 b=0

xcore   vdd 0 g1 g2 g3 d1 d2 d3 n1a n1b n2a n2b n3a n3b
+       xa1 xb1 xa2 xb2 xa3 xb3 xa4 xb4
+       iref code0 code1 code2 code3 ten vb1 vb2 vcm nb_det nb_cmp 0 da_core
xlm1    n1a n1b ind_q10 l=1.15n
xln1    xa1 xb1 ind_q10 l=0.21n

* cells 2 and 3 held off with their gates at vss, drains on vdd
rg2     g2 0 1
rg3     g3 0 1
vd2     d2 0 {vdd}
vd3     d3 0 {vdd}
xlm2    n2a n2b ind_q10 l=1.15n
xlm3    n3a n3b ind_q10 l=1.15n
xln2    xa2 xb2 ind_q10 l=0.21n
xln3    xa3 xb3 ind_q10 l=0.21n
xln4    xa4 xb4 ind_q10 l=0.21n
riref   iref 0 1meg

.control
* RF devices of the gain cell; a deck that breaks the rule prints no figure
let rf_ok = `python3 $ROOT/phoda/rfdevices.py cells.spice`
if rf_ok = 0
  echo rf_devices: the gain cell breaks the RF-device rule
  quit
end

ac lin 200 0.1e9 20e9
let gm = mag(-i(vdrain)/v(g1))*1000
meas ac gm_3g1_ms find gm at=3.1e9
meas ac gm_6g_ms find gm at=6e9
meas ac gm_10g6_ms find gm at=10.6e9
print gm_3g1_ms gm_6g_ms gm_10g6_ms

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
