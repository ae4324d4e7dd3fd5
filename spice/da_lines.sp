* ============================================================================
* da_lines.sp           gate and drain lines with terminations and taps
* ============================================================================
* Both lines are lumped 50 ohm T-section ladders. The gate line is padded
* with cap_cmim so that its L C equals the drain line's, whose capacitance
* is the M3 drains alone. The forward waves run from gc1 to gc3, so rf_out is
* taken at the gc3 end and the drain line is fed and terminated at gc1. The
* transistor amplifier and the model's amplifier share this subcircuit.

.subckt da_lines vdd vss rf_in rf_out g1 g2 g3 d1 d2 d3 vb1 tin tout

* ----------------------------------------------------------------------------
* Gate line, vb1 fed at its termination
* ----------------------------------------------------------------------------
xcin    rf_in g0  cap_cmim w=57.7u l=57.7u m=1   $ 5 pF DC block, 10 ohm at 3.1 GHz
xlg0    g0  g1    ind_q10 l=0.543n   $ half section
xlg1    g1  g2    ind_q10 l=1.086n   $ 50 ohm with the M1 load and pad
xlg2    g2  g3    ind_q10 l=1.086n
xlg3    g3  gt    ind_q10 l=0.543n
xpg1    g1  vss   cap_cmim w=7.86u l=7.86u m=1   $ 94 fF pad, matches the gate delay to the drain line's
xpg2    g2  vss   cap_cmim w=7.86u l=7.86u m=1
xpg3    g3  vss   cap_cmim w=7.86u l=7.86u m=1
xrgt    gt  gtc   vss rppd w=20u l=3.6u m=1 b=0  $ 50 ohm termination
xcgt    gtc vss   cap_cmim w=57.7u l=57.7u m=1   $ 5 pF keeps vb1 off the termination
xrvb1   vb1 gt    vss rppd w=0.5u l=9.6u m=1 b=0 $ 5 kohm, 100 times the line

* ----------------------------------------------------------------------------
* Drain line, fed through the choke at the gc1 end
* ----------------------------------------------------------------------------
xlch    vdd dt    ind_q10 l=5n      $ 188 ohm at 6 GHz, 0.14 V drop at 15 mA
xrdt    dt  dtc   vss rppd w=20u l=3.6u m=1 b=0  $ 50 ohm reverse termination
xcdt    dtc vss   cap_cmim w=57.7u l=57.7u m=1   $ 5 pF, no DC in the termination
xld0    dt  d1    ind_q10 l=0.364n   $ half section
xld1    d1  d2    ind_q10 l=0.728n  $ 50 ohm with the M3 drain, which is all of the section's capacitance
xld2    d2  d3    ind_q10 l=0.728n
xld3    d3  d0    ind_q10 l=0.364n
xcout   d0  rf_out cap_cmim w=57.7u l=57.7u m=1  $ 5 pF DC block

* ----------------------------------------------------------------------------
* Detector taps: 20 fF at the input, 1/4.5 divider at the output
* ----------------------------------------------------------------------------
xcti    g0  tin   cap_cmim w=3.65u l=3.65u m=1   $ 20 fF, the most a tap may add
xcto    d0  tout  cap_cmim w=2.0u  l=2.0u  m=1   $ 6 fF over 21 fF, 1/4.5 at nominal gain
xcpo    tout vss  cap_cmim w=3.16u l=3.16u m=1   $ 15 fF, with the detector's 6 fF

.ends da_lines
