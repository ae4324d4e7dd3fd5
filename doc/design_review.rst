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
       5.090 mA and on 1001 at 5.095 mA (schematic). Twelve Icarus cases
       (neighbour_00 to neighbour_11) give a mismatch offset that moves the
       nearest code one step from the target, and the search must end on
       it.
   * - 3
     - **M2 in triode at slow.** At slow, xa = 0.92 - 0.70 = 0.22 V was the
       whole drain-source voltage of M2, while its overdrive was near 0.3 V
       for matching. The cell lost 2 to 3.5 dB of Gm at slow, and the M2
       current followed xa, which broke the replica match.
     - High
     - M2 is 16 x 6.5/0.13 um (a lower VDSsat at 5 mA) and M3 is
       36 x 5 um. The booster load RL4 is 40 ohm, so the booster drops
       10 mV and the M3 gate sits near vdd. The planned VGS3 of at most
       0.62 V at slow could not be met (0.72 V at 5 mA and -40 C), so the
       headroom was taken from the booster load and from M2 instead. The
       0.10 V budget line is met at slow and slow_hot.
     - ``sparam`` prints m2_headroom_mv (VDS - VDSsat of M2 in each cell) at
       every corner: 110 mV at slow, 132 mV at slow_hot and 280 mV at tt
       (extracted).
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
     - Icarus cases reset_value, host_restore, host_restore_every_code,
       clk_low_keeps_reset_code and clk_restart_loads in
       ``tests/sar/tb_trim_sar_cases.sv``, and the reset bench
       ``tests/sar/tb_trim_sar_reset.sv`` (logic.unknown_outputs, 0 in the
       200 clocks after each of five reset sequences). The drift of a part
       trimmed once is recorded by ``make drift`` and given in the
       datasheet (section 7).
   * - 7
     - **Test mode overwrites the trim.** A second insertion that raised
       test_en with the reference off drove the code to 0000 in 1.8 us, and
       the part left untrimmed and was rejected.
     - Medium
     - A search needs its own start input. A search that ends at 0000 or
       1111 restores the previous code and asserts range_err.
     - Icarus cases cmp_stuck_low and cmp_stuck_high (cmp held at 0 and at 1
       for a whole search), start_without_test_en, search_code_0 and
       search_code_15 (end codes as targets restore the loaded code),
       abort_after_3 to abort_after_16 and start_edge_after_held.
   * - 8
     - **First stage cannot drive M2.** M1 at 1.5 mA gave gm1 of 12 to 18 mS
       into 0.25 to 0.4 pF of M2 gate, a gain-bandwidth of 5 to 10 GHz. The
       best Gm held within 1 dB up to 10.6 GHz was 21 to 53 mS, or 4 to
       11.5 dB of S21 before line loss.
     - High
     - Applied differently from the plan. M1 is 27 x 2 um at 5.7 mA
       (30 mS), because a wider M1 loads the gate line more than it gains.
       The interstage is a pi network with RL1 = 75 ohm at the M1 drain,
       CN1, Lm = 1.15 nH and the M2 gate (design notes 1.7).
     - ``cell_gm`` prints the short-circuit Gm of one cell at 3.1, 6 and
       10.6 GHz, and ``sparam`` prints S21 at the same three frequencies.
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
     - The wall time of the clean-clone CI run with the machine's core
       count, recorded in the README, and the cpu_s that each bench prints
       (findings 16 and 21).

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
     - The extracted M1, M2 and M3 fingers carry rfmode=1 and pre_layout=0.
       ``sparam`` reads the cell netlist that it is given and fails when an
       RF transistor of gain_cell lacks rfmode=1, or when an extracted one
       lacks pre_layout=0 (``phoda/rfdevices.py``).
     - ``sparam`` at every corner prints rf_devices and
       gain_cell_extracted. ``tests/test_rfdevices.py`` holds a schematic,
       an extracted cell and cells with either parameter missing.


3. Review of the first build
============================

The first build was run from a clean clone at the code that the search
found at each point. The cases it raised are given in the following table,
with the coverage as it now stands. Figures marked extracted come from the
drawn gain cell and bias mirror in the whole circuit (``signoff sim
signoff/phoda.toml``), the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - **The gain falls across the band.** At typical S21 was 13.9, 11.5
       and 6.7 dB at 3.1, 6 and 10.6 GHz, a flatness of 3.97 dB (3.6 to
       4.7 dB at three corners).
     - High
     - Most of the tilt came from the gate resistance that the RF model
       gives a multi-finger device (design notes 1.9). M1, M2 and M3 are
       single-finger devices repeated with m, and the interstage is a pi
       network (M1 drain with CN1, Lm, M2 gate) with RL1 at the M1 drain.
       The budget and five attempts are in design notes 1.7 and 1.8.
     - ``sparam`` (s21_flat_db, s21_avg_db) at every corner: flatness 0.69
       to 1.28 dB (extracted). ``cell_gm`` prints Gm at 3.1, 6 and
       10.6 GHz.
   * - 12
     - **The gain collapses at high temperature and low supply.** At ss,
       1.08 V, 85 C the average S21 was 6.80 dB and the search ended with
       range_err.
     - High
     - The corners slow_hot and fast_cold were added. M2 at L = 0.13 um and
       M3 at 180 um keep M2 at least 100 mV above VDSsat at 1.08 V.
     - Every row at five corners. Average S21 11.60 dB at slow_hot
       (extracted). ``sparam`` prints m2_headroom_mv: 110 mV at slow and
       132 mV at slow_hot.
   * - 13
     - **The booster adds half a decibel.** With M4's input AC-grounded
       the average S21 fell only from 10.69 to 10.14 dB.
     - High
     - Analysis in design notes 1.10: at 1.08 V the booster load cannot
       drop more than a few tens of millivolts without taking the M2
       margin, and even an ideal booster could recover only the pole of
       the M3 source (about 0.7 dB at 10.6 GHz). The 1.5 dB goal is not
       reachable and the booster is kept for its bias role.
     - ``sparam`` prints booster_gain_10g6_db (0.11 to 0.17 dB,
       extracted) and ``rgc_loop`` its loop gain at codes 0000 and 1111 at
       every corner.
   * - 14
     - **The trim range is used up.** The search ended on code 14 at slow
       and with range_err at slow_hot and with fast MOS and slow passives.
     - High
     - MV2 is sized so that the typical part sits on code 0111, and the
       untrimmed current spans -15.3% to +18.0% over the five corners. Every
       crossing of ``make crossings`` now trims within 3.3%. A PTAT
       reference over rsil was tried and set aside (design notes 2.7). With
       mismatch at slow and slow_hot, 11 of 40 searches still end outside
       5%, because the bias chain adds about 3.5% of random spread, and this
       stays open in ``signoff/pending``.
     - bias_untrimmed at every corner, ``make crossings``, and ``make
       trim-mismatch`` at slow and slow_hot (design notes 2.6).
   * - 15
     - **The drift of a part trimmed once was never run.**
     - Medium
     - ``make drift`` holds the code found at typical at the other corners
       and prints the cell current and the average S21.
     - The drift run, recorded in the design notes (2.8) and the datasheet
       (section 7).
   * - 16
     - **The test-mode bench is too slow for five corners.** Each
       ``testmode`` transient took 1373 to 1426 s of CPU in CI.
     - Medium
     - The tone and the mux reads run in a second transient at the found
       code with the code held as DC levels, with 50 ns tone bursts after
       waited reads.
     - Every bench prints cpu_s. ``testmode`` takes 110 to 120 s at each
       corner with the extracted leaves, and no bench takes more than
       130 s.
   * - 17
     - **The detector rise is below a millivolt.** A meter error of 20 uV
       on each of the four reads moves the read gain by up to 0.6 dB.
     - Low
     - The rises are printed, and the meter resolution that the read
       needs is stated for the tester.
     - ``testmode`` prints dv_in_mv and dv_out_mv at every corner. The
       datasheet (section 4) gives the 10 uV meter resolution that the
       read needs.


4. Review of the revision
=========================

The revised plan was reviewed once more before the redesign. Its cases are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - **Raising Lm cannot make the cell Gm rise.** With the M2 gate as the
       only capacitance at RL1's node no series inductor lifts \|Z1\| at
       10.6 GHz above about 75 ohm.
     - High
     - The interstage uses both capacitances as a pi network, with CN1
       added to the M1 drain. \|Z1\| is 56 to 68 ohm from 3.1 to 10.6 GHz
       at slow_hot and fast_cold (design notes 1.7).
     - ``cell_gm`` at every corner and the budget in the design notes.
   * - 19
     - **A trim target that follows absolute temperature does not fit the
       window.**
     - High
     - The target stays a fixed 5.0 mA, and the gain is held by margin at
       typical. The untrimmed current at code 0111 spans -15.3% to +18.0%
       over the five corners (extracted leaves).
     - bias_untrimmed at every corner and ``bias_dc``.
   * - 20
     - **Extracted RF devices also need pre_layout=0.**
     - Medium
     - The extracted fingers carry rfmode=1 and pre_layout=0, and
       ``sparam`` fails otherwise (case C). The cell Gm row of the drawn
       cell sits at 10.6 GHz.
     - ``signoff run signoff/gain_cell.toml`` (cell Gm at 10.6 GHz,
       extracted, five corners) and one extracted ``cell_gm`` run,
       recorded in the design notes (5.2).
   * - 21
     - **No CPU total for five corners.**
     - Medium
     - Each bench is held under 5 minutes of CPU at a corner. The whole
       circuit simulates the drawn leaves from Magic's extraction with the
       parallel fingers of each transistor merged into devices with m
       (M2 and M3 into four each), which gives the same figures with a
       tenth of the devices (design notes 5.3).
     - cpu_s of every bench, and the CI wall time in the README.
   * - 22
     - **Power at the full 43 mW fails after a search.**
     - Medium
     - Typical power is budgeted at 42.4 mW at most.
     - The ``power`` row.


5. Review of the full build
===========================

The full build was run from a clean clone, read as a designer would and
measured at seven points of the operating range that are not corners. Its
cases are given in the following table, with the coverage as it now stands.
Rows 23, 27, 28, 29 and 34 are covered by later work, whose runs are named
where they exist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - **The booster is shorted at its own output.** gm4 RL4 is 0.13 to
       0.15 and CG3 with RG3 loads the M3 gate node to 15 ohm at 10.6 GHz,
       so the booster adds 0.10 to 0.17 dB.
     - High
     - CG3 and RG3 were removed. M4 has 16 fingers at 0.70 mA, paid for by
       two fewer M1 fingers, and RL4 is an rsil load whose value rises
       toward fast, where the booster is weakest. Four more M3 fingers
       leave room for its drop at slow (design notes 1.4, 1.10 and 2.14).
     - booster_share (at least 1.0 dB at 10.6 GHz) and m2_margin (at
       least 100 mV at slow and slow_hot) of ``sparam``, ``rgc_loop``
       (loop_crossings and the phase margin at every corner) and ``power``.
   * - 24
     - **A search that ends on an end code is flagged though the part is
       in range.** With 20 samples 8 searches at slow_hot and 4 at
       fast_cold decided an end code, raised range_err and restored 0111.
     - High
     - The mismatch rows run 20 samples at five corners. A decided end code
       gets one more comparison, with the half step reversed at 1111
       (design notes 2.11).
     - ``bias_trimmed_mismatch`` at five corners (no range_err in 100
       samples), and the end-code cases of the SAR bench.
   * - 25
     - **One diode sets most of the trimmable spread.** The single MV2
       finger gave about 80% of a 2.5 to 4.0% spread.
     - High
     - MV2 of four and MV1 of two separate fingers of the devices they
       copy, beside their copies, and a window sized from the measured mean
       and sigma at each corner (design notes 2.9 and 2.10).
     - ``bias_untrimmed_mismatch`` and the reach figures of ``trim`` at
       five corners.
   * - 26
     - **The M1 branch is neither trimmed nor measured.**
     - Medium
     - MV1 of two M1 fingers, and the M1 error after trim printed against
       its design current of 5.6 mA.
     - im1_err_pct of ``trim`` at five corners and in every sample.
   * - 27
     - **The extracted cell is simulated at the optimistic end of its
       parasitics** (pre_layout=0, no gate-bar resistance).
     - High
     - The extracted M1, M2 and M3 keep pre_layout=1, and each RF gate is
       reached through the resistance of its drawn feed, which the layout
       script computes from its geometry. Every bench fails on an extracted
       RF device without rfmode=1, pre_layout=1 or its feed, and the
       outside parts were chosen again on this view (design notes 1.11 and
       5.6).
     - Every locked row on the extracted core at five corners, the
       gate_feed_ohm figures and the optimistic figures
       (s21_avg_optimistic_db, s21_flat_optimistic_db) of ``sparam``, and
       unit tests of the check and of the view.
   * - 28
     - **The drawn cell's DC wires run far above current density.**
     - High
     - The gain cell was redrawn: every DC wire within the kit's limits at
       125 C, vss and vdd on TopMetal1 along the cell edge with pins at both
       ends, M3 strapped, every RF gate bar fed from both ends, the pins on
       the cell edge and a substrate ring (design notes 5.7).
     - The wire table of design notes 5.7, DRC and LVS of
       ``signoff run signoff/gain_cell.toml``, and the rows on its
       extraction. The leaf's own Gm row misses on the realistic view and
       is listed in ``signoff/pending``.
   * - 29
     - **The model's IIP3 is 2.7 dB optimistic.**
     - Medium
     - Later work: a two-tone block fit in place of the DC sweeps.
     - Later work, ``make linearity``. Not built yet.
   * - 30
     - **Small slips of the logic and the flow.**
     - Low
     - done falls on a load. Cases for a start during a search, for a
       comparator that changes within a period and for end codes inside
       and outside the window. An input delay on cmp, and the flow bench
       counts unconstrained endpoints and check_setup warnings
       (design notes 4.9 and 4.10).
     - ``logic`` (98 cases) and ``flow`` (violations 0), and a unit test
       that requires a raw-cmp mutant to fail.


6. Review of the revision after the full build
==============================================

The revised plan was reviewed once more before this work. Its cases are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - **A repeated comparison cannot accept code 1111.** The last trial
       has already shown I(15) below the reference plus half a step.
     - High
     - The check at 1111 sinks the half step and accepts when I(15) is at
       least the reference less half a step. The check at 0000 keeps the
       source as in the search.
     - The end-code cases of the SAR bench, and ``bias_trimmed_mismatch``
       at slow_hot and fast_cold.
   * - 32
     - **A scratch window moves the typical target and shortens the low
       side.**
     - High
     - The window was sized from the measured mean and sigma at each
       corner, and ``trim`` prints the reach needed and given. The typical
       part sits on code 0111 (design notes 2.10).
     - reach_need_pct, reach_low_pct and reach_high_pct of ``trim`` at five
       corners.
   * - 33
     - **Half a step plus two sigma does not hold a 20-sample row.**
     - High
     - The budget of half a step, 2.5 sigma and the comparison was worked
       out at each corner. It is met at slow_hot only. The row stays open
       with its figures and three attempts (design notes 2.13).
     - ``bias_trimmed_mismatch`` at five corners, listed in
       ``signoff/pending``.
   * - 34
     - **Twenty minutes of CI does not fit the added runs.**
     - Medium
     - The README keeps the CPU time of each bench at each corner from the
       clean-clone CI run. The gain steps of later work run inside
       ``sparam``.
     - cpu_s of every bench, and the README's table.
   * - 35
     - **The larger diodes and the booster together break the power and
       headroom budgets.**
     - Medium
     - The diodes add 1.2 mA and typical power is 41.9 mW at code 0111.
       The power table names M1 as the source of the booster's share
       (design notes 2.14).
     - The ``power`` row, and m2_headroom_mv of ``sparam`` at slow and
       slow_hot.
