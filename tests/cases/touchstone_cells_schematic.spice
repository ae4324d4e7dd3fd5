* The cells of bench trim
* bias_mirror
.subckt bias_mirror vdd vss ibias code0 code1 code2 code3 test_en vb1 vb2 vb4 vb2r vb4r ihalf vcm nb_det nb_cmp
.ends
* gain_cell
.subckt gain_cell vdd vss g n1 n1b xa xb d vb2 vb4
.ends
* bias_ref
.subckt bias_ref vdd vss ibias
.ends
