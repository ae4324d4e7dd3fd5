.. ============================================================================
.. design_review.rst     plan review findings and their coverage
.. ============================================================================

===================
PHODA design review
===================

The PHODA plan was reviewed before design work began. Reviewers with no part
in the plan worked concrete cases through it at the worst corner, with real
loads, and recomputed its budgets. The design was then fixed for every
finding, and no requirement was eased.


1. Findings
===========

The findings of the review are listed in the following table, with the
coverage as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - **Output at the wrong end of the drain line.** rf_out was placed at
       the gc1 end, beside the choke, where only the backward waves arrive.
       With 0.5 nH and 200 fF sections their sum lies 0.45, 1.76 and 6.5 dB
       below the forward wave at 3.1, 6 and 10.6 GHz. The 6 dB tilt fails
       flatness and costs 2.5 dB of average S21 at every corner.
     - High
     - rf_out and det_out are taken at the gc3 end, and the drain reverse
       termination and the choke are placed at the gc1 end. The drain-line
       loss was added to the gain budget.
     - ``sparam`` (s21_avg_db, s21_flat_db) at every corner, with s12_max_db
       printed beside S21. In ``sparam`` at tt (schematic) S12 is at most
       -44.4 dB while S21 is 11.5 dB at 6 GHz, which shows the forward wave
       at rf_out.
   * - 2
     - **Search rounds down.** Keeping a bit while the replica was below the
       reference ended the search on the largest code under the target, with
       an error between -1 step and 0. At code 1 the step is 3.3%, and with
       2.2% and 0.5% from the rest of the budget the total of 6.0% breaks the
       ±5% rows. A Monte Carlo of the 20-sample row failed in 4 to 68% of
       draws.
     - High
     - A half-step current (half a DAC unit at the cell scale, mirrored from
       the DAC unit) is added to iref during the search, so the search ends
       on the nearest code.
     - ``trim`` (bias_trimmed, bias_trimmed_mismatch). The Icarus cases
       boundary_above and boundary_below in ``tests/sar/tb_trim_sar_cases.sv``
       (run by ``tests/test_sar_cases.py``) put the reference just above and
       just below the boundary between codes 0111 and 1000. ``make boundary``
       repeats this on the transistors at tt: the search ends on 1000 at
       5.090 mA and on 1001 at 5.095 mA (schematic).
   * - 3
     - **M2 in triode at slow.** At slow, xa = 0.92 - 0.70 = 0.22 V was the
       whole drain-source voltage of M2, while its overdrive was near 0.3 V
       for matching. The cell lost 2 to 3.5 dB of Gm at slow, and the M2
       current followed xa, which broke the replica match.
     - High
     - M2 is 80/0.2 um and M3 is 160 um. The booster load RL4 was cut to
       100 ohm, so the booster drops 0.05 V and xa stays above VDSsat of M2.
       The planned VGS3 of at most 0.62 V at slow could not be met (about
       0.70 V at 5 mA and -40 C, even with M3 at 280 um), so the headroom
       was taken from the booster load instead. The 0.10 V budget line is
       still not met at slow, and it is listed in ``signoff/pending``.
     - ``sparam`` prints m2_headroom_mv (VDS - VDSsat of M2 in each cell) at
       every corner. It reads 25 mV at slow (code 14), 191 mV at tt and
       350 mV at fast (schematic).
   * - 4
     - **Replica without Ln.** The DC drop of Ln (0.6 to 1.9 ohm at 6 mA)
       lowers xa in each cell by 3 to 11 mV against the replica. While M2 is
       near triode this is a systematic replica error of 0.9 to 2.8%.
     - Medium
     - The replica is a full fourth cell with its own Ln (xln4), outside the
       core like the other inductors.
     - ``trim`` at every corner.
   * - 5
     - **Lopsided trim window.** With the reset at code 1000 the correctable
       untrimmed error was -16.3% to +24.1%. The allocation allowed -15% from
       the reference and about -3% from the shared bias chain, so a slow
       part ended at 1111.
     - High
     - The target was placed at code 0111 at typical, and 0111 became the
       reset code. The window was moved again by case B of the second review.
     - bias_untrimmed and bias_untrimmed_mismatch (printed).
   * - 6
     - **Trim lost at power cycle.** The code was an output only and was
       reset to mid-scale, so a part trimmed on the tester ran untrimmed
       after its next power-up, with no way to restore the code.
     - High
     - trim_in[3:0] and trim_load let the host write back its stored code.
       The host holds rst_n low until vdd is in range.
     - Icarus cases reset_value and host_restore (restore sequence, load and
       reset) in ``tests/sar/tb_trim_sar_cases.sv``. The drift run of a code
       found at typical and held at slow and fast is listed in
       ``signoff/pending``.
   * - 7
     - **Test mode overwrites the trim.** A second insertion that raised
       test_en with the reference off drove the code to 0000 in 1.8 us, and
       the part left untrimmed and was rejected.
     - Medium
     - A search needs its own start input. A search that ends at 0000 or
       1111 restores the previous code and asserts range_err.
     - Icarus cases cmp_stuck_low and cmp_stuck_high (cmp held at 0 and at 1
       for a whole search) and start_without_test_en.
   * - 8
     - **First stage cannot drive M2.** M1 at 1.5 mA gave gm1 of 12 to 18 mS
       into 0.25 to 0.4 pF of M2 gate, a gain-bandwidth of 5 to 10 GHz. The
       best Gm held within 1 dB up to 10.6 GHz was 21 to 53 mS, or 4 to
       11.5 dB of S21 before line loss.
     - High
     - Applied differently from the plan. M1 is 70 um at 5 mA (30 mS),
       because at 160 um for 35 mS it loaded the gate line with about 200 fF
       and lost more through its input conductance than it gained. M2 was
       reduced to WL = 16 um² to put less gate capacitance on the
       interstage, and the 20-sample trim row still holds (3.6% worst). RL1
       is 137 ohm with 1.64 nH of series peaking.
     - ``cell_gm`` prints the short-circuit Gm of one cell: 70, 57 and 45 mS
       at 3.1, 6 and 10.6 GHz at tt (schematic). ``sparam`` prints S21 at
       the same three frequencies.
   * - 9
     - **Comparator low level at fast.** The input common mode is the
       drain-line level (0.9 to 1.15 V), so the 5T output falls only to about
       vcm - VT, which is 0.72 to 0.79 V at fast. That is above the 0.66 V
       threshold of a plain inverter, and the search would run to an end
       code.
     - Medium
     - The output inverter is skewed, and its pull-down is a sink from the
       tail mirror, so its threshold tracks the balance point of the 5T
       stage. The polarity is fixed with cmp = 1 when the replica is below
       the reference.
     - ``trim`` prints cmp_high and cmp_low. ``benches/cmp_dc.sp`` prints
       offset and levels.
   * - 10
     - **CPU budget.** The planned CPU total left out the reruns of the
       planted faults and the 2-core case. A larger estimate assumed that
       sampled rows run at every corner, but a row with samples runs at
       typical only.
     - Medium
     - The trim bench is held to 60 s, and each fault reruns only its own
       row. The budget was restated as about 80 CPU minutes, near 15 minutes
       on 8 cores and 50 minutes on 2.
     - Wall time of the sign-off run, recorded in the README: 9 min 29 s
       on 8 cores. ``trim`` takes about 6 s a run. ``testmode`` takes 146
       to 474 s of CPU a corner, over its planned 240 s, because of the
       6 GHz tone.

The review also recomputed the inductor model, the line impedance and cutoff,
the power, the detector levels and square-law error, the 1.8 us search, the
settling of iref on 10 pF, the vcm offset and the termination return loss,
and found them sound.


2. Second review
================

A later review of the fixed design added the three cases in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - **Restore needs a clock.** The load is synchronous to clk, so a host
       that presents trim_in and trim_load without clocking leaves the reset
       code 0111 in place.
     - High
     - The host must drive clk and hold trim_load and trim_in for at least
       two rising edges.
     - Icarus cases host_restore (ends at 1110) and clk_low_keeps_reset_code
       (clk held low keeps 0111).
   * - B
     - **End codes counted as usable.** Codes 0000 and 1111 end a search with
       range_err and the previous code restored (finding 7), yet the window
       of finding 5 counted them. With codes 1 to 14 only, a target of 35
       units corrects about -17.6% to +22.8%, which is short of the -18%
       allocation.
     - High
     - The cell current is I = I_u (26 + code) with the target at 33 units
       (code 0111), so codes 1 to 14 correct an untrimmed error of -18.5% to
       +24.5%.
     - ``trim`` (bias_trimmed, whose search at slow ends on code 14 within
       1.5%, schematic) and
       bias_untrimmed.
   * - C
     - **Extraction drops rfmode=1.** The extracted M1, M2 and M3 would be
       simulated without the gate resistance of the RF model, which loads
       both lines and the booster loop.
     - Medium
     - Not built yet, because the core is not drawn. The rule is to set
       rfmode=1 on the extracted M1, M2 and M3 and to make the benches fail
       when a device lacks it.
     - Open, recorded in ``signoff/pending`` under the layout item.
