* ============================================================================
* phoda.sp              distributed amplifier with lines, taps and test path
* ============================================================================
* The lines and their taps are in da_lines.sp. Inductor names of the drain
* line are used by the benches to read the cell currents, because the lines
* are never extracted.

.include da_core.sp
.include da_lines.sp

.subckt phoda vdd vss rf_in rf_out iref test_en sel0 sel1 amux_out
+ code_in0 code_in1 code_in2 code_in3 cmp half_sink_in

* ----------------------------------------------------------------------------
* Logic boundary
* ----------------------------------------------------------------------------
xbc0    code0   code_in0 vdd vss sg13g2_buf_2
xbc1    code1   code_in1 vdd vss sg13g2_buf_2
xbc2    code2   code_in2 vdd vss sg13g2_buf_2
xbc3    code3   code_in3 vdd vss sg13g2_buf_2
xbte    ten     test_en  vdd vss sg13g2_buf_2
xbhs    hsink   half_sink_in vdd vss sg13g2_buf_2
xbs0    s0      sel0     vdd vss sg13g2_buf_1
xbs1    s1      sel1     vdd vss sg13g2_buf_1
xbcmp   cmp     cmp_raw  vdd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore   vdd vss g1 g2 g3 d1 d2 d3 n1a n1b n2a n2b n3a n3b
+       xa1 xb1 xa2 xb2 xa3 xb3 xa4 xb4
+       iref code0 code1 code2 code3 ten vb1 vb2 vcm nb_det nb_cmp hsink da_core

* ----------------------------------------------------------------------------
* Cell inductors (Lm series peaking, Ln at the regulated node)
* ----------------------------------------------------------------------------
xlm1    n1a n1b ind_q10 l=1.18n   $ pi interstage, M1 drain and CN1 to the M2 gate
xlm2    n2a n2b ind_q10 l=1.18n
xlm3    n3a n3b ind_q10 l=1.18n
xln1    xa1 xb1 ind_q10 l=0.41n   $ peaks the regulated node at the top of the band
xln2    xa2 xb2 ind_q10 l=0.41n
xln3    xa3 xb3 ind_q10 l=0.41n
xln4    xa4 xb4 ind_q10 l=0.41n   $ replica's own Ln, same xa as the cells

* ----------------------------------------------------------------------------
* Gate and drain lines, detector taps
* ----------------------------------------------------------------------------
xlines  vdd vss rf_in rf_out g1 g2 g3 d1 d2 d3 vb1 tin tout da_lines
xdin    vdd vss tin  det_in  nb_det env_det
xdout   vdd vss tout det_out nb_det env_det

* ----------------------------------------------------------------------------
* Test path
* ----------------------------------------------------------------------------
xcmp    vdd vss iref vcm ten nb_cmp cmp_raw comparator
xrxa    xa2 xatap vss rppd w=0.5u l=38.9u m=1 b=0 $ 20 kohm keeps the mux off the RF node
xmux    vdd vss det_out det_in vb2 xatap s0 s1 ten amux_out amux

.ends phoda
