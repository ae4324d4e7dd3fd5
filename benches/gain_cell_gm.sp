* gain_cell_gm: transconductance of one gain cell alone at 3.1, 6 and 10.6 GHz
* ============================================================================
* gain_cell_gm.sp       short-circuit Gm of the cell with mirror-like bias
* ============================================================================
* The gate is driven from 25 ohm, the impedance the gate line presents. The
* bias nodes come from the mirror's diode copies, fed here by bench current
* sources at the mirror's ratios, so M2 and M3 carry the stack current.
* The drain is held at the drain line's DC level and shorted for AC, so
* Gm = i(vdrain) / v(g).

* ----------------------------------------------------------------------------
* Bias currents
* ----------------------------------------------------------------------------
* M1, M2 and M4 are 50 / 4, 104 / 26 and 32 / 2 times MV1, MV2 and MV4,
* and MO1, MO2 and MO4 of the mirror are 416, 1300 and 32 um. The control
* block scales the three together until the stack carries its 5.0 mA, as
* the trim does in the amplifier.
.param i_scale = 5.0m
.param i_v2    = {i_scale * 26 / 104}
.param i_v1    = {i_v2 * 416 / 1300}
.param i_v4    = {i_v2 * 32 / 1300}

vsup    vdd 0 {vdd}
vdrain  d 0 dc {vdd - 0.14} ac 0

* ----------------------------------------------------------------------------
* Cell and its outside inductors
* ----------------------------------------------------------------------------
* Lm stays at 1.62 nH, the value with which the row's bound was set. On the
* realistic view of the extraction the interstage then peaks near 8.7 GHz.
xdut    vdd 0 g n1 n1b xa xb d vb2 vb4 gain_cell
xlm     n1 n1b ind_q10 l=1.62n
xln     xa xb ind_q10 l=0.31n

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------
vsig    sig 0 dc 0 ac 1
rsig    sig sigr 25
xcin    sigr g cap_cmim w=57.7u l=57.7u m=1
xrvb1   vb1 g 0 rppd w=0.5u l=9.6u m=1 b=0

* ----------------------------------------------------------------------------
* Mirror diodes, as drawn in the bias mirror
* ----------------------------------------------------------------------------
ib1     vdd vb1 {i_v1}
ib2     vdd vb2 {i_v2}
ib4     vdd vb4 {i_v4}
xmv1a   vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1
xmv1b   vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1
xmv2a   vb2 vb2 0 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1 rfmode=1
xmv2b   vb2 vb2 0 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1 rfmode=1
xmv2c   vb2 vb2 0 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1 rfmode=1
xmv2d   vb2 vb2 0 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1 rfmode=1
xmv4    vb4 vb4 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcv1    vb1 0 cap_cmim w=26u l=26u m=1
xcv2    vb2 0 cap_cmim w=26u l=26u m=1
xcv4    vb4 0 cap_cmim w=26u l=26u m=1

.control
* RF devices of the gain cell; a deck that breaks the rule prints no figure
let rf_ok = `python3 $ROOT/phoda/rfdevices.py cells.spice`
if rf_ok = 0
  echo rf_devices: the gain cell breaks the RF-device rule
  quit
end

set scale = 5.0e-3
repeat 4
  op
  let next = $scale * 5.0e-3 / -i(vdrain)
  set scale = "$&next"
  alterparam i_scale = $scale
  reset
end
op
let stack_ma = -i(vdrain) * 1000
let m1_ma = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1000
print stack_ma m1_ma
ac lin 200 0.1e9 20e9
let gm = mag(-i(vdrain) / v(g)) * 1000
meas ac gm_3g1_ms find gm at=3.1e9
meas ac gm_6g_ms find gm at=6e9
meas ac gm_10g6_ms find gm at=10.6e9
print gm_3g1_ms gm_6g_ms gm_10g6_ms

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
