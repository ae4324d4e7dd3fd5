* ============================================================================
* da_core.sp            three gain cells, replica and bias
* ============================================================================
* The drawn core. Lm and Ln of every cell stay outside, so their nodes are
* ports. The replica is a full fourth cell whose M1 is held off (its gate at
* vss, Lm absent) and whose drain is the iref pin. The half-step source of the
* mirror feeds the same node.

.subckt da_core vdd vss g1 g2 g3 d1 d2 d3
+ n1a n1b n2a n2b n3a n3b xa1 xb1 xa2 xb2 xa3 xb3 xa4 xb4
+ iref code0 code1 code2 code3 test_en vb1 vb2 vcm nb_det nb_cmp half_sink

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xref    vdd vss ibias bias_ref
xmir    vdd vss ibias code0 code1 code2 code3 test_en vb1 vb2 vb4 vb2r vb4r
+       iref vcm nb_det nb_cmp half_sink bias_mirror

* ----------------------------------------------------------------------------
* Gain cells
* ----------------------------------------------------------------------------
xgc1    vdd vss g1  n1a n1b xa1 xb1 d1   vb2  vb4  gain_cell
xgc2    vdd vss g2  n2a n2b xa2 xb2 d2   vb2  vb4  gain_cell
xgc3    vdd vss g3  n3a n3b xa3 xb3 d3   vb2  vb4  gain_cell

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
xrep    vdd vss vss nrep nrep xa4 xb4 iref vb2r vb4r gain_cell

.ends da_core
