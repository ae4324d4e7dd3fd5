* ============================================================================
* trim_sar_xspice.sp    trim_sar RTL in ngspice through d_cosim
* ============================================================================

* The image is built by 'make rtl'. signoff replaces $ROOT with the project
* root in this file too when a deck includes it. ngspice lowers the case of
* sim_args, so a deck run by hand must sit in a lower-case path (signoff
* links the image into its run folder for that reason).

.subckt trim_sar_xspice clk rst_n test_en start trim_in0 trim_in1 trim_in2 trim_in3 trim_load cmp
+ code0 code1 code2 code3 done range_err half_sink vdd vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* adc_bridge reads its inputs against ground, so vss must be the deck's 0.
aclk       [clk]       [d_clk]       sar_in
arst       [rst_n]     [d_rst_n]     sar_in
atest      [test_en]   [d_test_en]   sar_in
astart     [start]     [d_start]     sar_in
atrim0     [trim_in0]  [d_trim_in0]  sar_in
atrim1     [trim_in1]  [d_trim_in1]  sar_in
atrim2     [trim_in2]  [d_trim_in2]  sar_in
atrim3     [trim_in3]  [d_trim_in3]  sar_in
aload      [trim_load] [d_trim_load] sar_in
acmp       [cmp]       [d_cmp]       sar_in

.model sar_in adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd}
+ rise_delay = 10p fall_delay = 10p)

* ----------------------------------------------------------------------------
* Logic, din[9:0] and dout[6:0] from the highest bit down
* ----------------------------------------------------------------------------

asar [d_cmp d_trim_load d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_start d_test_en d_rst_n d_clk]
+ [d_half_sink d_range_err d_done d_code3 d_code2 d_code1 d_code0] sar_logic

.model sar_logic d_cosim (simulation = "ivlng" sim_args = ["$ROOT/build/rtl/trim_sar_cosim.vvp"]
+ delay = 100p)

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

acode0     [d_code0]     [code0]     sar_out
acode1     [d_code1]     [code1]     sar_out
acode2     [d_code2]     [code2]     sar_out
acode3     [d_code3]     [code3]     sar_out
adone      [d_done]      [done]      sar_out
arange     [d_range_err] [range_err] sar_out
ahalf      [d_half_sink] [half_sink] sar_out

.model sar_out dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+ t_rise = 100p t_fall = 100p)

.ends trim_sar_xspice
