* trim: cell bias current at the reset code and after the search
* ============================================================================
* trim.sp               cell bias current before and after the search
* ============================================================================
* The cell current is read from the drain-line inductors beside each tap,
* times 1 + Rs/Rp = 1.0025 for the shunt resistor of the inductor model.

.include tester.sp
vrf     rfsrc 0 {rf_dc}

.control
tran 0.5n 5u 0 2n
let kind = 1.0025
let ic1 = (i(l.xdut.xlines.xld0.lcore) - i(l.xdut.xlines.xld1.lcore))*kind
let ic2 = (i(l.xdut.xlines.xld1.lcore) - i(l.xdut.xlines.xld2.lcore))*kind
let ic3 = (i(l.xdut.xlines.xld2.lcore) - i(l.xdut.xlines.xld3.lcore))*kind
meas tran iu1 avg ic1 from=0.5u to=0.9u
meas tran iu2 avg ic2 from=0.5u to=0.9u
meas tran iu3 avg ic3 from=0.5u to=0.9u
meas tran it1 avg ic1 from=4.6u to=5u
meas tran it2 avg ic2 from=4.6u to=5u
meas tran it3 avg ic3 from=4.6u to=5u
meas tran cmp_high max v(xdut.cmp_raw) from=2.1u to=3.9u
meas tran cmp_low min v(xdut.cmp_raw) from=2.1u to=3.9u
meas tran code0 find v(code_in0) at=4.1u
meas tran code1 find v(code_in1) at=4.1u
meas tran code2 find v(code_in2) at=4.1u
meas tran code3 find v(code_in3) at=4.1u
meas tran done_v find v(done) at=4.1u
meas tran range_v find v(range_err) at=4.1u

let target = 5m
let untrim = vector(3)
let untrim[0] = abs(iu1 - target)/target*100
let untrim[1] = abs(iu2 - target)/target*100
let untrim[2] = abs(iu3 - target)/target*100
let trimmed = vector(3)
let trimmed[0] = abs(it1 - target)/target*100
let trimmed[1] = abs(it2 - target)/target*100
let trimmed[2] = abs(it3 - target)/target*100
let ibias_untrim_pct = vecmax(untrim)
let ibias_err_pct = vecmax(trimmed)
let half = 0.5*v(vdd)[0]
let code_found = (code0 gt half) + 2*(code1 gt half) + 4*(code2 gt half) + 8*(code3 gt half)
let search_done = done_v gt half
let range_error = range_v gt half
print ibias_untrim_pct ibias_err_pct code_found search_done range_error cmp_high cmp_low
print iu1 iu2 iu3 it1 it2 it3

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
