det_law: env_det square law at 6 GHz
* ============================================================================
* det_law.sp            Detector DC rise against tone amplitude
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd  0     {vdd}
Vss      vss  0     0
Rbias    vdd  nbias 73k
XMbias   nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1

* ----------------------------------------------------------------------------
* Tone through the tap capacitor
* ----------------------------------------------------------------------------
Vrf      emf  vss   dc 0 ac 1 sin(0 0 6e9 30n)
Rsrc     emf  line  50
XCtap    line tap   cap_cmim w=3.65e-6 l=3.65e-6
Vsense   tap  in    0

Xdet     vdd vss in out nbias env_det

* The rise at 5 mV is near 0.1 mV, so the Newton tolerance is set well below it.
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
save v(in) v(out) i(vsense)

* Each run starts with a fresh plot, so that a failed measure stops the deck
* and cannot leave an old value behind. The tone starts at 30 ns. The rise is
* averaged from v(out) less its idle level, because meas keeps only seven
* digits and a rise of 0.1 mV on 0.6 V would lose three of them.

* EMF to in, small signal
ac lin 1 6e9 6e9
let gain_in = abs(v(in))
set gain = $&gain_in
let y_in = i(vsense) / v(in)
let c_in = imag(y_in) / (2 * pi * 6e9)
let r_in = 1 / real(y_in)
echo "c_in = $&c_in"
echo "r_in = $&r_in"

* 5 mV at in
destroy all
let emf = 5m / $gain
alter @vrf[sin] = [ 0 $&emf 6e9 30n ]
tran 4p 90n 0 4p
meas tran vidle avg v(out) from=10n to=30n
meas tran vtop max v(in) from=70n to=90n
meas tran vbot min v(in) from=70n to=90n
let vrel = v(out) - vidle
meas tran rest avg vrel from=10n to=30n
meas tran lift avg vrel from=70n to=90n
let amp = (vtop - vbot) / 2
let rise = lift - rest
set amp_5mv = $&amp
set dv_5mv = $&rise
echo "amp_5mv = $amp_5mv"
echo "dv_5mv = $dv_5mv"
echo "vout_idle = $&vidle"

* 10 mV at in
destroy all
let emf = 10m / $gain
alter @vrf[sin] = [ 0 $&emf 6e9 30n ]
tran 4p 90n 0 4p
meas tran vidle avg v(out) from=10n to=30n
meas tran vtop max v(in) from=70n to=90n
meas tran vbot min v(in) from=70n to=90n
let vrel = v(out) - vidle
meas tran rest avg vrel from=10n to=30n
meas tran lift avg vrel from=70n to=90n
let amp = (vtop - vbot) / 2
let rise = lift - rest
set amp_10mv = $&amp
set dv_10mv = $&rise
echo "amp_10mv = $amp_10mv"
echo "dv_10mv = $dv_10mv"

* 17.8 mV at in
destroy all
let emf = 17.8m / $gain
alter @vrf[sin] = [ 0 $&emf 6e9 30n ]
tran 4p 90n 0 4p
meas tran vidle avg v(out) from=10n to=30n
meas tran vtop max v(in) from=70n to=90n
meas tran vbot min v(in) from=70n to=90n
let vrel = v(out) - vidle
meas tran rest avg vrel from=10n to=30n
meas tran lift avg vrel from=70n to=90n
let amp = (vtop - vbot) / 2
let rise = lift - rest
set amp_17p8mv = $&amp
set dv_17p8mv = $&rise
echo "amp_17p8mv = $amp_17p8mv"
echo "dv_17p8mv = $dv_17p8mv"

* 25 mV at in
destroy all
let emf = 25m / $gain
alter @vrf[sin] = [ 0 $&emf 6e9 30n ]
tran 4p 90n 0 4p
meas tran vidle avg v(out) from=10n to=30n
meas tran vtop max v(in) from=70n to=90n
meas tran vbot min v(in) from=70n to=90n
let vrel = v(out) - vidle
meas tran rest avg vrel from=10n to=30n
meas tran lift avg vrel from=70n to=90n
let amp = (vtop - vbot) / 2
let rise = lift - rest
set amp_25mv = $&amp
set dv_25mv = $&rise
echo "amp_25mv = $amp_25mv"
echo "dv_25mv = $dv_25mv"

* hold time constant, 63 % of the rise after the tone starts
let rise63 = vidle + 0.632 * rise
meas tran t63 when v(out)=rise63 rise=1
let tau_hold = t63 - 30n
echo "tau_hold = $&tau_hold"

* law error, 25 mV against 5 mV
let law_err_db = 10 * log10(($dv_25mv / $amp_25mv^2) / ($dv_5mv / $amp_5mv^2))
echo "law_err_db = $&law_err_db"

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
.end
