* trim: cell bias current at the reset code, after the search, and the window
* ============================================================================
* trim.sp               cell bias current before and after the search
* ============================================================================
* The stack current is read from the drain-line inductors beside each tap,
* times 1 + Rs/Rp = 1.0025 for the shunt resistor of the inductor model, and
* the M1 current from the device itself. After the trimmed read the host
* loads codes 0001 and 1110, which give the reach of the window at this
* corner against the current at the reset code.

.include tester.sp
vrf     rfsrc 0 {rf_dc}

* Loads start after the trimmed read
.param t_reach = 5.3u

.control
* RF devices of the gain cell; a deck that breaks the rule prints no figure
let rf_ok = `python3 $ROOT/phoda/rfdevices.py cells.spice`
if rf_ok = 0
  echo rf_devices: the gain cell breaks the RF-device rule
  quit
end

save v(code_in0) v(code_in1) v(code_in2) v(code_in3) v(done) v(range_err) v(half_sink)
+    v(xdut.cmp_raw) v(vdd) i(l.xdut.xlines.xld0.lcore) i(l.xdut.xlines.xld1.lcore)
+    i(l.xdut.xlines.xld2.lcore) i(l.xdut.xlines.xld3.lcore)
+    @n.xdut.xcore.xgc1.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xgc2.xm1.nsg13_lv_nmos[ids]
+    @n.xdut.xcore.xgc3.xm1.nsg13_lv_nmos[ids]
tran 0.5n 6.5u 0 2n

* Currents
let kind = 1.0025
let ic1 = (i(l.xdut.xlines.xld0.lcore) - i(l.xdut.xlines.xld1.lcore))*kind
let ic2 = (i(l.xdut.xlines.xld1.lcore) - i(l.xdut.xlines.xld2.lcore))*kind
let ic3 = (i(l.xdut.xlines.xld2.lcore) - i(l.xdut.xlines.xld3.lcore))*kind
let m1a = @n.xdut.xcore.xgc1.xm1.nsg13_lv_nmos[ids]
let m1b = @n.xdut.xcore.xgc2.xm1.nsg13_lv_nmos[ids]
let m1c = @n.xdut.xcore.xgc3.xm1.nsg13_lv_nmos[ids]
meas tran iu1 avg ic1 from=0.5u to=0.9u
meas tran iu2 avg ic2 from=0.5u to=0.9u
meas tran iu3 avg ic3 from=0.5u to=0.9u
meas tran it1 avg ic1 from=5u to=5.3u
meas tran it2 avg ic2 from=5u to=5.3u
meas tran it3 avg ic3 from=5u to=5.3u
meas tran im1a avg m1a from=5u to=5.3u
meas tran im1b avg m1b from=5u to=5.3u
meas tran im1c avg m1c from=5u to=5.3u
meas tran ilo1 avg ic1 from=5.65u to=5.9u
meas tran ilo2 avg ic2 from=5.65u to=5.9u
meas tran ilo3 avg ic3 from=5.65u to=5.9u
meas tran ihi1 avg ic1 from=6.25u to=6.5u
meas tran ihi2 avg ic2 from=6.25u to=6.5u
meas tran ihi3 avg ic3 from=6.25u to=6.5u

* Logic levels
meas tran cmp_high max v(xdut.cmp_raw) from=2.1u to=4.4u
meas tran cmp_low min v(xdut.cmp_raw) from=2.1u to=4.4u
meas tran code0 find v(code_in0) at=4.5u
meas tran code1 find v(code_in1) at=4.5u
meas tran code2 find v(code_in2) at=4.5u
meas tran code3 find v(code_in3) at=4.5u
meas tran done_v find v(done) at=4.5u
meas tran range_v find v(range_err) at=4.5u
meas tran sink_v find v(half_sink) at=4.5u
meas tran lo0 find v(code_in0) at=5.9u
meas tran lo3 find v(code_in3) at=5.9u
meas tran hi0 find v(code_in0) at=6.5u
meas tran hi3 find v(code_in3) at=6.5u

* Errors against the 5 mA target of the stack and the M1 design current
let target = 5m
let target_m1 = 5.2m
let untrim = vector(3)
let untrim[0] = abs(iu1 - target)/target*100
let untrim[1] = abs(iu2 - target)/target*100
let untrim[2] = abs(iu3 - target)/target*100
let trimmed = vector(3)
let trimmed[0] = abs(it1 - target)/target*100
let trimmed[1] = abs(it2 - target)/target*100
let trimmed[2] = abs(it3 - target)/target*100
let trimmed_m1 = vector(3)
let trimmed_m1[0] = abs(im1a - target_m1)/target_m1*100
let trimmed_m1[1] = abs(im1b - target_m1)/target_m1*100
let trimmed_m1[2] = abs(im1c - target_m1)/target_m1*100
let ibias_untrim_pct = vecmax(untrim)
let ibias_err_pct = vecmax(trimmed)
let im1_err_pct = vecmax(trimmed_m1)

* Reach: the correction that the part needs at the reset code, and the
* corrections that codes 0001 and 1110 give, all on the mean of the cells
let i_reset = (iu1 + iu2 + iu3)/3
let reach_need_pct = (target/i_reset - 1)*100
let reach_low_pct = ((ilo1 + ilo2 + ilo3)/3/i_reset - 1)*100
let reach_high_pct = ((ihi1 + ihi2 + ihi3)/3/i_reset - 1)*100
let reach_margin_pct = min(reach_high_pct - reach_need_pct, reach_need_pct - reach_low_pct)

* Codes
let half = 0.5*v(vdd)[0]
let code_found = (code0 gt half) + 2*(code1 gt half) + 4*(code2 gt half) + 8*(code3 gt half)
let search_done = done_v gt half
let range_error = range_v gt half
let sink_left_on = sink_v gt half
let code_low_loaded = (lo0 gt half) and (lo3 lt half)
let code_high_loaded = (hi0 lt half) and (hi3 gt half)
print ibias_untrim_pct ibias_err_pct im1_err_pct code_found search_done range_error sink_left_on
print reach_need_pct reach_low_pct reach_high_pct reach_margin_pct code_low_loaded code_high_loaded
print cmp_high cmp_low iu1 iu2 iu3 it1 it2 it3 im1a im1b im1c

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
