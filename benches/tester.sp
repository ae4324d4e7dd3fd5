* ============================================================================
* tester.sp             tester and host around PHODA and its trim logic
* ============================================================================
* Timing at 10 MHz: reset released at 0.2 us, the untrimmed part is read
* from 0.5 to 0.9 us, test mode from 1 us, start at 2.05 us, the search and
* its end-code check over by 4.4 us, test mode off at 4.6 us and the trimmed
* part read from 5 to 5.3 us. The host waits 1 us after test_en before start
* so that the half-step source settles. From t_reach the host loads codes
* 0001 and 1110 for 0.6 us each, which only the trim bench reaches.

.include ../spice/phoda.sp
.include ../spice/trim_sar_xspice.sp

.param iref_ma = 5.0
.param t_clk = 100n  t_rst = 200n  t_test = 1u  t_start = 2.05u  t_off = 4.6u
.param t_reach = 20u
.param rf_dc = 0

* ----------------------------------------------------------------------------
* Supply and RF ports
* ----------------------------------------------------------------------------
vsup    vsup 0 {vdd}
rsup    vsup vdd 0.1
rrfin   rfsrc rf_in 50
rrfout  rf_out 0 50

* ----------------------------------------------------------------------------
* Reference current from the tester
* ----------------------------------------------------------------------------
iiref   0 iref pwl(0 0 {t_test} 0 {t_test + 20n} {iref_ma*1m})
rtester iref 0 1meg
ctester iref 0 10p
* The clamp belongs to the tester, so its temperature terms are held off
* (eg, xti). With n = 0.3 it would otherwise leak 0.7 mA at 85 C.
dclamp  iref vclamp dtester
vclamp  vclamp 0 {vdd}
.model dtester d(is=1e-14 n=0.3 eg=0.01 xti=0)

* ----------------------------------------------------------------------------
* Host and tester logic, 50 ohm and 1 ns edges
* ----------------------------------------------------------------------------
vclk    clks 0 pulse(0 {vdd} {t_clk/2} 1n 1n {t_clk/2 - 1n} {t_clk})
rclk    clks clk 50
vrst    rsts 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst    rsts rst_n 50
vten    tens 0 pwl(0 0 {t_test} 0 {t_test + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0)
rten    tens test_en 50
vstart  starts 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + 400n} {vdd} {t_start + 401n} 0)
rstart  starts start 50
vload   tloads 0 pwl(0 0 {t_reach} 0 {t_reach + 1n} {vdd} {t_reach + 250n} {vdd} {t_reach + 251n} 0
+       {t_reach + 600n} 0 {t_reach + 601n} {vdd} {t_reach + 850n} {vdd} {t_reach + 851n} 0)
rload   tloads tload 50
vtin0   tin0s 0 pwl(0 0 {t_reach} 0 {t_reach + 1n} {vdd} {t_reach + 500n} {vdd} {t_reach + 501n} 0)
rtin0   tin0s tin0 50
vtin1   tin1s 0 pwl(0 0 {t_reach + 500n} 0 {t_reach + 501n} {vdd})
rtin1   tin1s tin1 50
rtin2   tin1s tin2 50
rtin3   tin1s tin3 50
rsel0   0 sel0 50
rsel1   0 sel1 50

* ----------------------------------------------------------------------------
* PHODA and its trim logic
* ----------------------------------------------------------------------------
xsar    clk rst_n test_en start tin0 tin1 tin2 tin3 tload cmp
+       code_in0 code_in1 code_in2 code_in3 done range_err half_sink vdd 0 trim_sar_xspice
xdut    vdd 0 rf_in rf_out iref test_en sel0 sel1 amux_out
+       code_in0 code_in1 code_in2 code_in3 cmp half_sink phoda
rmeter  amux_out 0 1meg
cmeter  amux_out 0 10p
