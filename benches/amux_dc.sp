amux_dc: test mux on-resistance, leakage and channel select
* ============================================================================
* amux_dc.sp            Test mux on-resistance, leakage and select
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and logic
* ----------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vss      vss    0      0
Von      hi_src vss    {vdd}
Rhi      hi_src hi     50
Rlo      lo     vss    50
Vsel0    s0_src vss    pulse(0 {vdd} 500n 1n 1n 499n 1000n)
Vsel1    s1_src vss    pulse(0 {vdd} 1000n 1n 1n 999n 2000n)
Rsel0    s0_src sel0   50
Rsel1    s1_src sel1   50

* ----------------------------------------------------------------------------
* On-resistance of channel 0, 2 mV across the switch
* ----------------------------------------------------------------------------
Vr1a     r1a    vss    0.3
Vr1o     r1o    vss    0.298
Vr2a     r2a    vss    0.6
Vr2o     r2o    vss    0.598
Vr3a     r3a    vss    0.9
Vr3o     r3o    vss    0.898
Vr4a     r4a    vss    {vdd}
Vr4o     r4o    vss    {vdd - 0.002}
Vmid     mid    vss    0.6
Xr1      vdd vss r1a mid mid mid lo lo hi r1o amux
Xr2      vdd vss r2a mid mid mid lo lo hi r2o amux
Xr3      vdd vss r3a mid mid mid lo lo hi r3o amux
Xr4      vdd vss r4a mid mid mid lo lo hi r4o amux

* swept for the largest on-resistance
Vw       w_in   vss    0.6
Vwdrop   w_in   w_out  0.002
Xw       vdd vss w_in mid mid mid lo lo hi w_out amux

* ----------------------------------------------------------------------------
* Off channel 1, with out held at the far rail by channel 0
* ----------------------------------------------------------------------------
Vl1a     l1a    vss    0.3
Vl1b     l1b    vss    {vdd}
Vl2a     l2a    vss    {vdd}
Vl2b     l2b    vss    0.3
Xl1      vdd vss l1a l1b mid mid lo lo hi l1o amux
Xl2      vdd vss l2a l2b mid mid lo lo hi l2o amux
Rl1      l1o    vss    1meg
Rl2      l2o    vss    1meg

* ----------------------------------------------------------------------------
* Channel select into the tester load, and the disabled mux
* ----------------------------------------------------------------------------
Vs0      s_in0  vss    0.35
Vs1      s_in1  vss    0.55
Vs2      s_in2  vss    0.75
Vs3      s_in3  vss    0.95
Xs       vdd vss s_in0 s_in1 s_in2 s_in3 sel0 sel1 hi s_out amux
Rs       s_out  vss    1meg
Cs       s_out  vss    10p
Xd       vdd vss s_in3 s_in3 s_in3 s_in3 sel0 sel1 lo d_out amux
Rd       d_out  vss    1meg
Cd       d_out  vss    10p

.option method=gear reltol=1e-4

.control
* largest on-resistance, 0.3 V to vdd in 5 mV steps
let vdd_value = @vdd[dc]
dc vw 0.3 $&vdd_value 0.005
let ron_sweep = 0.002 / abs(i(vwdrop))
let ron_max = vecmax(ron_sweep)
let ron_max_at = vecmax((ron_sweep ge ron_max) * v(w_in))
echo "ron_max = $&ron_max"
echo "ron_max_at = $&ron_max_at"
destroy all

save v(s_out) v(d_out) i(vr1a) i(vr2a) i(vr3a) i(vr4a) i(vl1b) i(vl2b)
tran 1n 2000n 0 5n

* on-resistance
meas tran ir1 avg i(vr1a) from=300n to=400n
meas tran ir2 avg i(vr2a) from=300n to=400n
meas tran ir3 avg i(vr3a) from=300n to=400n
meas tran ir4 avg i(vr4a) from=300n to=400n
let ron_0p3 = -0.002 / ir1
let ron_0p6 = -0.002 / ir2
let ron_0p9 = -0.002 / ir3
let ron_vdd = -0.002 / ir4
echo "ron_0p3 = $&ron_0p3"
echo "ron_0p6 = $&ron_0p6"
echo "ron_0p9 = $&ron_0p9"
echo "ron_vdd = $&ron_vdd"

* off channel
meas tran il1 avg i(vl1b) from=300n to=400n
meas tran il2 avg i(vl2b) from=300n to=400n
let leak_off = max(abs(il1), abs(il2))
echo "leak_off = $&leak_off"

* each code
meas tran vout_code0 find v(s_out) at=490n
meas tran vout_code1 find v(s_out) at=990n
meas tran vout_code2 find v(s_out) at=1490n
meas tran vout_code3 find v(s_out) at=1990n
let err0 = abs(vout_code0 - 0.35)
let err1 = abs(vout_code1 - 0.55)
let err2 = abs(vout_code2 - 0.75)
let err3 = abs(vout_code3 - 0.95)
let sel_err_max = max(max(err0, err1), max(err2, err3))
echo "sel_err_max = $&sel_err_max"

* disabled
meas tran vout_disabled find v(d_out) at=1990n

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
.end
