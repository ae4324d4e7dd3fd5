trim_sar co-simulation with kit buffers and a gate comparator
* ============================================================================
* sar_cosim.sp          trim_sar search through d_cosim and kit cells
* ============================================================================

.include ../spice/trim_sar_xspice.sp

.param vdd    = 1.2
.param period = 100n
.param edge   = 1n

* ----------------------------------------------------------------------------
* Supply and tester drive
* ----------------------------------------------------------------------------

vsupply   vdd        0          {vdd}

vclk      clk_src    0          pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst      rst_src    0          pwl(0 0 300n 0 {300n+edge} {vdd})
vtest     test_src   0          pwl(0 0 600n 0 {600n+edge} {vdd})
vstart    start_src  0          pwl(0 0 1000n 0 {1000n+edge} {vdd} 3200n {vdd} {3200n+edge} 0)

rclk      clk_src    clk        50
rrst      rst_src    rst_n      50
rtest     test_src   test_en    50
rstart    start_src  start      50

* ----------------------------------------------------------------------------
* SAR, no host restore
* ----------------------------------------------------------------------------

xsar clk rst_n test_en start 0 0 0 0 0 cmp code0 code1 code2 code3 done range_err half_sink vdd 0
+ trim_sar_xspice

* ----------------------------------------------------------------------------
* Output buffers and loads
* ----------------------------------------------------------------------------

xbuf0     code0_out  code0      vdd 0 sg13g2_buf_1
xbuf1     code1_out  code1      vdd 0 sg13g2_buf_1
xbuf2     code2_out  code2      vdd 0 sg13g2_buf_1
xbuf3     code3_out  code3      vdd 0 sg13g2_buf_1
xbufdone  done_out   done       vdd 0 sg13g2_buf_1
xbuferr   range_out  range_err  vdd 0 sg13g2_buf_1
xbufhalf  half_out   half_sink  vdd 0 sg13g2_buf_1

cload0    code0_out  0          5f
cload1    code1_out  0          5f
cload2    code2_out  0          5f
cload3    code3_out  0          5f
cloaddone done_out   0          5f
cloaderr  range_out  0          5f
cloadhalf half_out   0          5f

* ----------------------------------------------------------------------------
* Comparator stand-in
* ----------------------------------------------------------------------------

* cmp is high while the buffered code is at most 1010, so the search must
* end on 1010. That code also shows a swapped bit order.
xlow      low_part   code1_out  code0_out  code2_out  vdd 0 sg13g2_a21oi_1
xcmp      cmp        low_part   code3_out  vdd 0 sg13g2_nand2b_1

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
tran 0.5n 3.5u
let half = v(vdd)[0] / 2
meas tran start_at   when v(start)=$&half rise=1
meas tran edge_at    when v(clk)=$&half rise=1 td=$&start_at
meas tran done_at    when v(done_out)=$&half rise=1
meas tran code0_end  find v(code0_out) at=3.4u
meas tran code1_end  find v(code1_out) at=3.4u
meas tran code2_end  find v(code2_out) at=3.4u
meas tran code3_end  find v(code3_out) at=3.4u
meas tran range_end  find v(range_out) at=3.4u
let code_found     = (code0_end gt half) + 2 * (code1_end gt half) + 4 * (code2_end gt half) + 8 * (code3_end gt half)
let range_err_end  = range_end gt half
let done_time_us   = (done_at - start_at) * 1e6
let search_time_us = (done_at - edge_at) * 1e6
print code_found
print range_err_end
print done_time_us
print search_time_us

* CPU time
echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
.endc

.end
