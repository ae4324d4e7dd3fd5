* startup: bias_ref start-up on 10 ns and 100 us supply ramps

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------
.param tramp = 10n
Vsup     sup   0     pwl(0 0  {tramp} {vdd})
Rsup     sup   vdd   0.5
Vss      vss   0     0

* ----------------------------------------------------------------------------
* Code 0111, test mode off
* ----------------------------------------------------------------------------
Rc0      vdd   code0 50
Rc1      vdd   code1 50
Rc2      vdd   code2 50
Rc3      vss   code3 50
Rten     vss   ten   50

* ----------------------------------------------------------------------------
* Reference and its load
* ----------------------------------------------------------------------------
Xref     vdd vss iref_out bias_ref
Viref    iref_out ibias 0
Xmir     vdd vss ibias code0 code1 code2 code3 ten vb1 vb2 vb4 vb2r vb4r
+        ihalf vcm nb_det nb_cmp vss bias_mirror
Vhalf    ihalf vss 0.9

.option method=gear reltol=1e-4

.control
save i(viref)

* 10 ns ramp, last 1 us on a 1 ns grid
tran 1n 4u 0 10n
linearize i(viref)
let last     = i(viref)[3000,4000]
let first_ua = mean(last) * 1e6
let first_pp = (vecmax(last) - vecmin(last)) / mean(last) * 100
set first_ua = "$&first_ua"
set first_pp = "$&first_pp"

* 100 us ramp, last 1 us on a 10 ns grid
alterparam tramp = 100u
reset
tran 10n 104u 0 50n
linearize i(viref)
let last      = i(viref)[10300,10400]
let second_ua = mean(last) * 1e6
let second_pp = (vecmax(last) - vecmin(last)) / mean(last) * 100

* least current and largest ripple of the two runs
let iref_ua    = $first_ua
let ripple_pct = $first_pp
if second_ua < iref_ua
  let iref_ua = second_ua
end
if second_pp > ripple_pct
  let ripple_pct = second_pp
end
echo "iref_ua = $&iref_ua"
echo "ripple_pct = $&ripple_pct"

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc

.end
