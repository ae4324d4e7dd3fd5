* ============================================================================
* phoda_model.sp        distributed amplifier on the behavioural gain cell
* ============================================================================
* The lines are the transistor amplifier's own. Each cell is the fitted
* gain_cell_va, whose card gain_cell_fit is written by the model bench, and
* whose gate bias vb1 is held at the card's vgs0. The detectors are left out
* and their inputs kept as the 6 fF they load the taps with.

.include da_lines.sp

.subckt phoda_model vdd vss rf_in rf_out vb1

xlines  vdd vss rf_in rf_out g1 g2 g3 d1 d2 d3 vb1 tin tout da_lines

* ----------------------------------------------------------------------------
* Gain cells
* ----------------------------------------------------------------------------
ngc1    g1 d1 vss gain_cell_fit
ngc2    g2 d2 vss gain_cell_fit
ngc3    g3 d3 vss gain_cell_fit

* ----------------------------------------------------------------------------
* Detector inputs
* ----------------------------------------------------------------------------
cdin    tin  vss 6f
cdout   tout vss 6f

.ends phoda_model
