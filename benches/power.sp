* power: supply power in normal mode at the code found by the search
* ============================================================================
* power.sp              supply power after the search, normal mode
* ============================================================================

.include tester.sp
vrf     rfsrc 0 {rf_dc}

.control
* RF devices of the gain cell; a deck that breaks the rule prints no figure
let rf_ok = `python3 $ROOT/phoda/rfdevices.py cells.spice`
if rf_ok = 0
  echo rf_devices: the gain cell breaks the RF-device rule
  quit
end

tran 0.5n 5.3u 0 2n
let p_ip = -v(vdd)*i(vsup)
meas tran p_avg avg p_ip from=4.9u to=5.3u
meas tran done_v find v(done) at=4.5u
meas tran ten_v find v(test_en) at=4.9u
let p_mw = p_avg*1000
let search_done = done_v gt 0.5*v(vdd)[0]
let normal_mode = ten_v lt 0.5*v(vdd)[0]
print p_mw search_done normal_mode

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc
