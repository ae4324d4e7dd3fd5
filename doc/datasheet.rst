.. ============================================================================
.. datasheet.rst         PHODA distributed amplifier datasheet
.. ============================================================================

===================================================
PHODA 3.1 to 10.6 GHz distributed amplifier, SG13G2
===================================================

1. Design
=========

PHODA is the wideband gain block of a 3.1 to 10.6 GHz UWB radio. It is a
three-stage distributed amplifier on IHP SG13G2 (sg13_lv MOS, rsil, rppd and
cap_cmim) for a supply of 1.08 to 1.32 V and -40 to 85 C, with at least 10 dB
of average S21 over the band. Both ports are 50 ohm and AC-coupled.

Each gain cell is an inductively coupled common-source stage driving a
regulated cascode. M1 drives a pi interstage (its drain with RL1 and CN1,
the series inductor Lm, and the M2 gate through CC). M2 and M3 form the
cascode, with the peaking inductor Ln at the regulated node xa. The booster
M4 senses xa through the cap_cmim CB, is biased through rppd, and drives the
M3 gate. The gate and drain lines are lumped, velocity-matched 50 ohm
ladders. The drain line is fed through a 5 nH choke at the gc1 end, where
its reverse termination sits, and rf_out is taken at the gc3 end. Every
inductor is a lumped model with a Q of 10 at 6 GHz outside the drawn core.

A bias mirror from an rppd reference sets the cell current through a 4-bit
binary DAC. A replica cell, a comparator and a successive-approximation
search (``trim_sar``) trim that current in test mode against a reference
current from the tester. Two envelope detectors and a test mux let the
tester read the gain with one CW tone and DC reads.

1.1 Block diagram
-----------------

The signal path and the test path are shown below.

.. code-block:: text

    rf_in --||--+--Lg/2--+--Lg--+--Lg--+--Lg/2--[50]--||-- vss     vb1 fed here
                |        |      |      |
             det_in     gc1    gc2    gc3       gain cell gcK:
                         |      |      |          M1 -Lm- ||CC - M2 -xa- Ln -xb- M3
    vss --||--[50]--+--Ld/2--+--Ld--+--Ld--+--Ld/2--||-- rf_out    M4 senses xa via ||CB,
                    |                              |               drives the M3 gate
                  choke -- vdd                  det_out

    replica cell (4th copy, own Ln) -> iref pin <- tester reference, +- half step
    comparator(iref, vcm) -> trim_sar -> code[3:0] -> bias DAC -> vb1, vb2, vb4
    test mux (sel): det_out, det_in, vb2, xa of gc2 -> amux_out

1.2 Main figures
----------------

The main figures at the worst of the five corners are given in the
following table. Section 5 gives each corner and the run behind it.

.. list-table::
   :header-rows: 1
   :widths: 50 18 16 16

   * - Figure
     - Worst corner
     - Value
     - Source
   * - Average S21, 3.1 to 10.6 GHz
     - slow_hot
     - 10.31 dB
     - extracted core
   * - Flatness about the average
     - slow_hot
     - 1.26 dB
     - extracted core
   * - S11, S22 in band
     - fast, slow
     - -10.6, -11.8 dB
     - extracted core
   * - Booster share of S21 at 10.6 GHz
     - fast
     - 1.17 dB
     - extracted core
   * - Bias current error after trim
     - fast
     - 2.36 %
     - extracted core
   * - Same, 20 mismatch samples a corner
     - fast_cold
     - 6.53 % (open)
     - extracted core
   * - Supply power (tt, 1.2 V, 27 C)
     - tt
     - 41.68 mW
     - extracted core
   * - IIP3 at 6 GHz
     - slow
     - -0.27 dBm
     - model

2. Ports
========

The ports of the IP are listed in the following table. The trim logic
(``trim_sar``) is part of the IP, and its ports are the IP's logic ports.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one supply for RF, bias and logic, held at low
       impedance at the block from 0.1 to 20 GHz (section 5)
   * - rf_in, rf_out
     - RF
     - 50 ohm, AC-coupled by 5 pF cap_cmim
   * - clk
     - in
     - search clock from the tester, 10 MHz at most
   * - rst_n
     - in
     - asynchronous reset, the code returns to 0111
   * - test_en
     - in
     - test mode: comparator, replica booster, mux and half-step source on
   * - start
     - in
     - a rising edge while test_en is high starts a search
   * - trim_in[3:0], trim_load
     - in
     - code written by the host to restore a stored trim
   * - sel[1:0]
     - in
     - test mux channel (table in section 3.2)
   * - amux_out
     - out
     - test mux output, DC, into the tester's meter (10 pF)
   * - iref
     - in
     - reference current from the tester, 5.0 mA into the pin
   * - code[3:0], done, range_err
     - out
     - trim code, end of search, part outside the trim window

3. Operation
============

3.1 Normal mode
---------------

With test_en low the amplifier runs on the held code. The detectors stay on,
while the mux, the comparator tail, the half-step source and the replica
booster are off, and the iref pin carries no current. The code holds its
last value until a search, a load or a reset changes it.

3.2 Test mode and trim search
-----------------------------

Raising test_en turns on the test circuits only. A search starts on a
rising edge of start while test_en is high, synchronised to clk. The search
tries each bit from the MSB down and keeps it while the comparator reports
the replica current below the reference (cmp = 1). A half-step current is
added to iref during the search, so the search ends on the nearest code.
In the RTL, start passes two synchroniser flops and an edge register, so
the first trial code is set on the third rising edge of clk after start
rises. Each bit takes four clocks, and done rises after the LSB on the 19th
rising edge after start. At 10 MHz that is 1.8 to 1.9 us after start,
depending on where start falls in the clock period. A search that decides
0000 or 1111 makes one more comparison at that code, four clocks long:
0000 is kept when the replica is still below the reference plus half a
step, and 1111 when it is at least the reference less half a step, for
which the half-step source is reversed to sink. Done then rises on the
23rd rising edge after start, 2.2 to 2.3 us after start at 10 MHz. A part
outside the window gets the code held before the search back, and
range_err rises. A fall of test_en during a search also restores the held
code. A start edge during a search is ignored, and a load through trim_in
lowers done.

The mux channels are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - sel[1:0]
     - Channel
   * - 00
     - det_out, output detector
   * - 01
     - det_in, input detector
   * - 10
     - vb2, cascode bias
   * - 11
     - xa of gc2, through 20 kohm

3.3 Power-up and restore
------------------------

The code is volatile. After power-up the host holds rst_n low until vdd is
in range, and the code is then 0111. The host restores its stored code by
driving trim_in and holding trim_load high for at least two rising edges of
clk. The load is synchronous, so the host must drive clk (10 MHz at most)
while it loads. A load with clk held low leaves the reset code.

4. Tester procedure
===================

The production test trims the part and reads its gain with one CW tone and
DC reads. The sequence, as the ``testmode`` and ``trim`` benches run it at
10 MHz, is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - Step
     - Time
     - Action
   * - 1
     - 0
     - vdd on, rst_n low, clk running
   * - 2
     - 0.2 us
     - rst_n high (code 0111)
   * - 3
     - 1.0 us
     - test_en high, 5.0 mA into iref
   * - 4
     - 2.05 us
     - start high, after 1 us for the half-step source to settle
   * - 5
     - 4.45 us
     - read done, code and range_err (the search ends within 23 clocks of
       start). Reject the part on range_err.
   * - 6
     - after done
     - with sel = 00 and then 01, read amux_out with the tone off, then
       with a -25 dBm tone at 6 GHz on rf_in, waiting 1 us for each read
       with the tone off
   * - 7
     - end
     - test_en low. Store the code for the host.

The gain is read as G = 10 log10(dV_out / dV_in) + C_cal, where dV_out and
dV_in are the rises of det_out and det_in with the tone on, and C_cal is
12.4716 dB. C_cal comes from one ``testmode`` run at tt (``make
calibrate``, code 0111, extracted core), and it is the same at every corner.
It was renewed when the gain cell was redrawn. The read agrees with the AC
S21 at 6 GHz within 0.30 dB at every corner (section 5.3).

The smallest detector rise at -25 dBm is 0.57 mV (det_out at slow_hot), so
the tester's DC meter must resolve 10 uV. An error of 10 uV on each of the
four reads then moves the read gain by at most about 0.25 dB. amux_out
settles into the meter's 10 pF with a time constant of 120 to 160 ns, so
each read needs at least 1 us after a switch of the mux or the tone.

5. Electrical characteristics
=============================

The figures in this section are printed by ``signoff run
signoff/phoda.toml`` in the clean-clone CI run of the commit named in the
README, section 2.4 (run A). Every bench of the whole circuit simulates the gain cells and the
bias mirror from their drawn layouts, extracted by Magic with the parallel
fingers merged, and the other blocks from their schematics. The model
figures come from the behavioural model fitted in the same run (section 6).
The plots come from ``make plots`` on 2026-12-22 in the work tree of the
same design (run B), which runs ``sparam`` and ``trim`` again at the five
corners and gives the same figures. Each plot names its run folder and
commit.
Each S21 figure uses the code that the search found at its corner (7 at tt,
11 at slow, 12 at slow_hot, 4 at fast, 3 at fast_cold).

The corners are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 46

   * - Corner
     - MOS
     - vdd
     - Temp.
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

Every figure holds with vdd held at low impedance at the block from 0.1 to
20 GHz, as the benches feed it. The AC benches (``sparam``, ``rgc_loop``,
``model``) feed vdd from an ideal source, the tester benches (``trim``,
``testmode``, ``power``) through 0.1 ohm, and ``startup`` through 0.5 ohm.
PHODA has no decoupling of its own on vdd, which carries RF current through
the drain-line choke and the RL1 and RL4 loads. A supply path with
inductance must therefore be decoupled at the block, because otherwise
flatness and stability are lost. The effect of such a path is given in the following
table, from AC runs of the ``sparam`` deck with the supply path in place of
the ideal source, at tt, slow_hot and fast_cold with the codes found there
(run C, 2026-12-23, work tree of commit 625eb7a, a scratch deck outside
the make targets, extracted core). Each figure is the worst of the three
corners. The capacitor at the block is ideal, with the stated series
resistance.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - vdd feed
     - Flatness (dB)
     - Largest S22 (dB)
     - Least Rollett K
   * - Ideal source, as in the AC benches
     - 1.26
     - -12.3
     - 7.06
   * - 0.5 nH and 0.2 ohm, no decoupling at the block
     - 2.97
     - -9.8
     - 4.58
   * - 1 nH and 0.2 ohm, no decoupling at the block
     - 5.13
     - -6.8
     - 4.70
   * - 1 nH and 0.2 ohm, 5 pF with 0.5 ohm at the block
     - 1.63
     - -10.9
     - -1.38
   * - 1 nH and 0.2 ohm, 20 pF with 0.5 ohm at the block
     - 1.34
     - -12.1
     - -1.67
   * - 1 nH and 0.2 ohm, 100 pF with 0.5 ohm at the block
     - 1.28
     - -12.2
     - 7.00

With 100 pF at the block the average S21, flatness, S11, S22, K and Delta
rows held at the three corners (average S21 10.23 dB or more, Delta 0.976
or less). Run C measured only these rows, and not at slow or fast.

5.1 Small-signal
----------------

The small-signal figures over the band are given in the following table.
They come from two AC runs with 50 ohm ports (``sparam``, extracted core).
The extracted M1, M2 and M3 keep the kit's pre_layout=1 estimate and are
reached through the resistance of their drawn gate feeds. The booster share
and the M2 margin are rows of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Average S21, 3.1 to 10.6 GHz (dB)
     - >= 10
     - 13.04
     - 14.10
     - 10.31
     - 11.23
     - 14.80
   * - Flatness, largest abs(S21 - average) (dB)
     - <= 1.5
     - 0.66
     - 0.85
     - 1.26
     - 0.92
     - 1.20
   * - Largest S11 in band (dB)
     - <= -7
     - -12.1
     - -13.9
     - -13.6
     - -10.6
     - -11.0
   * - Largest S22 in band (dB)
     - <= -7
     - -13.2
     - -11.8
     - -12.3
     - -14.7
     - -13.3
   * - Least Rollett K, 0.1 to 20 GHz
     - > 1
     - 8.4
     - 6.9
     - 12.0
     - 11.1
     - 7.1
   * - Largest abs(Delta), 0.1 to 20 GHz
     - < 1
     - 0.971
     - 0.965
     - 0.965
     - 0.976
     - 0.976
   * - Booster share of S21 at 10.6 GHz (dB)
     - >= 1.0
     - 1.55
     - 1.89
     - 1.55
     - 1.17
     - 1.31
   * - M2 margin above VDSsat (mV)
     - >= 100
     - 275
     - 107
     - 119
     - 450
     - 426
   * - Gain at 6 GHz, whole circuit after the search (dB)
     - >= 10
     - 12.65
     - 13.44
     - 10.06
     - 11.04
     - 14.22

The last row comes from the whole-circuit transient of ``testmode``, with
the trim logic acting during the search and the tone applied at the found
code. The booster share is S21 at 10.6 GHz with the booster working against
S21 with M4's gate held at its DC level and AC-grounded.

The same ``sparam`` run also prints the optimistic view, with pre_layout=0
on the extracted RF devices, which gates nothing. Both views are given in
the following table (dB).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - View, average / flatness
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Realistic (pre_layout=1, gate feeds)
     - 13.04 / 0.66
     - 14.10 / 0.85
     - 10.31 / 1.26
     - 11.23 / 0.92
     - 14.80 / 1.20
   * - Optimistic (pre_layout=0)
     - 15.21 / 2.59
     - 16.08 / 2.93
     - 12.62 / 1.65
     - 13.53 / 2.31
     - 16.82 / 3.50

The outside parts are chosen on the realistic view, so the optimistic one
peaks in band. S21, S11 and S22 against frequency are shown below (``make
plots``, run B).

.. image:: sparam_corners.png
   :width: 100%

5.2 Bias trim
-------------

The cell bias current errors against the 5.0 mA target are given in the
following table (``trim``, worst of the three cells).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Error after trim (%)
     - <= 5
     - 0.19
     - 1.36
     - 0.34
     - 2.36
     - 1.40
   * - Error at the reset code 0111 (%)
     - printed
     - 0.18
     - 11.58
     - 15.30
     - 9.08
     - 18.55

The DAC gives I_u (18 + code), and the window covers the mean plus or
minus three sigma of the untrimmed current at every corner, with 0.1 point
to spare on the high side at slow_hot. With the 20 mismatch samples of the
locked seeds at each corner no search ends with range_err, and the worst
errors after trim are 4.75, 6.00, 4.34, 5.11 and 6.53 % at tt, slow,
slow_hot, fast and fast_cold, so 3 of the 100 samples end outside 5 % and
the row stays open (section 11). The error at the reset code spans 0.57 to
25.00 % over the samples. The M1 current, which the trim does not measure,
ends 0.09, 2.09, 0.51, 5.45 and 0.06 % from its design value of 5.2 mA at
the five corners, and up to 8.65 % (fast) in the samples. The trim errors
by corner are shown below (``make plots``, run B).

.. image:: trim_corners.png
   :width: 80%

5.3 Test mode
-------------

The gain read by the detectors is given in the following table
(``testmode``, -25 dBm at 6 GHz, C_cal of section 4).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Read against AC S21 at 6 GHz (dB)
     - <= 2.5
     - 0.00
     - 0.26
     - 0.21
     - 0.30
     - 0.15
   * - Rise of det_in (mV)
     - printed
     - 0.89
     - 0.89
     - 0.93
     - 0.90
     - 0.79
   * - Rise of det_out (mV)
     - printed
     - 0.93
     - 1.20
     - 0.57
     - 0.61
     - 1.15

The read error at tt is zero by construction, because C_cal comes from that
corner.

5.4 Power, stability and start-up
---------------------------------

The supply power in normal mode at tt, 1.2 V and 27 C is 41.68 mW against
a limit of 43 mW (``power``). The further rows are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Booster loop phase margin, codes 0 and 15 (deg)
     - >= 45
     - 180
     - 180
     - 180
     - 180
     - 180
   * - Reference after 10 ns and 100 us ramps (uA)
     - >= 25
     - 49.9
     - 53.1
     - 47.7
     - 45.9
     - 52.7
   * - Reference ripple over the last 1 us (%)
     - <= 1
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Peak booster loop gain, codes 0 and 15 (dB)
     - printed
     - -11.7
     - -12.3
     - -10.7
     - -11.7
     - -12.2

The booster loop gain stays below unity at every frequency from 10 MHz to
100 GHz, and ``rgc_loop`` prints that no crossing exists, so the phase
margin reads 180 deg and says nothing about damping. The loop gain is
gm4 RL4, and the drop across RL4 comes out of the M2 margin at slow, which
bounds it near 0.25. The booster still adds 1.17 to 1.89 dB of S21 at
10.6 GHz against its input AC-grounded (section 5.1), because without it
the M3 gate, which has no bypass, follows the M3 source through Cgs3.

5.5 Noise
---------

The noise figure is an estimate from ngspice's .noise analysis, whose
devices are silent in transient. It takes the source's noise at the
corner's temperature, not at the standard 290 K, so it reads low at 85 C
and high at -40 C against the noise figure as the IEEE defines it. The
50 ohm load at rf_out is noiseless. The largest figure over the band is
given in the following table (``sparam``, stretch row, no limit binds).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Goal
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Largest noise figure, 3.1 to 10.6 GHz, source noise at the
       corner's temperature (dB)
     - <= 5.5
     - 5.68
     - 5.38
     - 6.35
     - 6.20
     - 5.52

5.6 Linearity
-------------

Linearity comes from the behavioural model (section 6), because a two-tone
transient of the transistor amplifier is too long for every run. The
figures are given in the following table (``model``, tones at 5.95 and
6.05 GHz of -30 dBm each, and one 6 GHz tone stepped from -20 to +6 dBm).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Goal
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - IIP3 at 6 GHz (dBm)
     - >= -12
     - 1.68
     - -0.27
     - 1.65
     - 2.23
     - 1.12
   * - Input 1 dB compression at 6 GHz (dBm)
     - printed
     - -7.08
     - -8.90
     - -7.13
     - -6.54
     - -7.59

The model takes the cell's third-order term from DC sweeps of its two
stages and does not model the swing limit of the drain line, so the
compression point is that of the cells' transconductance. At tt the same
tones on the transistor amplifier (``make linearity``, 2026-12-22,
extracted core with the realistic view of the redrawn cell) give an IIP3 of
-2.75 dBm and an input 1 dB compression point of -10.88 dBm, 4.4 and 3.8 dB
below the model's figures (1.68 and -7.08 dBm in the same run). The model's
linearity figures are therefore optimistic by about that much.

6. Behavioural model and system files
=====================================

6.1 Model
---------

``model/gain_cell.va`` is a gain cell for OpenVAF with three ports (g, d,
s). Its equations are

.. code-block:: text

    D(s)  = (1 + s/wr) (1 + s/(qi wi) + s^2/wi^2)
    Gm(s) = -gm0 (1 + tz1 s + tz2 s^2) / D(s)
    Yin   = s cin + s (cm0 + cm1 s + cm2 s^2) / D(s)
    Yout  = gout + s cout + s (co0 + co1 s + co2 s^2) / D(s)

with the drive vsat tanh(u / vsat), vsat = sqrt(-1 / (3 a3)), in place of
the gate offset u = v(g) - vgs0. wr is the pole of the regulated node, wi
and qi the interstage pair, all in rad/s. The ``model`` bench fits the card
at each corner from block runs of one extracted cell at the found code
(Y-parameters fitted from 1 to 14 GHz, and DC sweeps of M1 and M2) and
writes it as gain_cell_fit.mod in its run folder. Three model cells in the
amplifier's own lines (``spice/phoda_model.sp``) give the model amplifier.
``make model`` compiles the model into ``build/model/gain_cell.osdi``, which
ngspice loads with pre_osdi.

6.2 Agreement with the transistors
----------------------------------

The model amplifier against the transistor amplifier at the same code is
given in the following table (``model``, run A).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - S21 at 6 GHz, model against transistors (dB)
     - <= 1
     - 0.46
     - 0.51
     - 0.46
     - 0.40
     - 0.42
   * - Largest S21 difference in band (dB)
     - printed
     - 0.57
     - 0.63
     - 0.66
     - 0.49
     - 0.47
   * - Average S21 of the model (dB)
     - >= 10
     - 12.90
     - 13.92
     - 10.16
     - 11.13
     - 14.68

6.3 Touchstone files
--------------------

``make touchstone`` runs ``sparam`` at the five corners and writes
``build/touchstone/phoda_<corner>.s2p`` (50 ohm, 0.1 to 20 GHz, 200
points, real and imaginary). The comment lines of each file give its run
folder, corner, trim code, average S21 and commit, and the cells simulated
from their extraction. The files are built on demand and are not kept in
the repository.

7. Drift of a part trimmed once
===============================

A part is trimmed once near 27 C and then runs on that code. ``make
drift`` runs the search at tt (code 0111) and holds the code at the other
corners (2026-12-22, extracted core). The results are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
     - fast_cold
   * - Worst cell current error (%)
     - +0.42
     - -11.3
     - -15.1
     - +9.3
     - +18.8
   * - Average S21 (dB)
     - 13.05
     - 12.99
     - 9.04
     - 12.37
     - 16.40
   * - Flatness (dB)
     - 0.66
     - 0.58
     - 1.49
     - 0.81
     - 1.47

The current follows the reference and the mirror over process and
temperature. A part left on the code found at tt falls to 9.04 dB of
average S21 at slow_hot, below the 10 dB that the specification's rows
hold with the code found at each corner (10.31 dB at slow_hot), so a part
must be trimmed in the conditions where it runs, or carry a code chosen
for its temperature.

8. Untrimmed spread
===================

At the reset code 0111 the cell current is +0.18, -11.58, -15.30, +9.08 and
+18.55 % off target at tt, slow, slow_hot, fast and fast_cold (``trim``,
run A). Codes 0001 and 1110 correct about -21 % to +24 % at every corner,
which ``trim`` measures at each corner by loading both codes. The
recorded runs at the crossings of the ranges (``make crossings``,
2026-12-22, extracted core) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Crossing
     - Result
   * - fast MOS, 85 C, 1.08 V
     - average S21 11.10 dB, booster 1.21 dB, trim 1.04 %, every binding row met
   * - slow MOS, fast passives
     - flatness 1.19 dB, M2 margin 120 mV, trim 2.68 %, every binding row met
   * - fast MOS, slow passives
     - reference 34.4 uA, untrimmed 13.42 %, trim 1.30 %, every binding row met

With the 20 mismatch samples at every corner no search ends with
range_err, and 3 of 100 end outside 5 % (section 11).

9. Drawn core
=============

The gain cell and the bias mirror are drawn in Magic Tcl scripts
(``layout/``) and pass DRC and LVS in their own configurations. The
replica is a fourth copy of the gain cell. Their sizes are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Leaf
     - Size
     - Row of its own configuration
   * - gain_cell
     - 88.5 x 56.3 um
     - Gm at 10.6 GHz at least 60.9 mS: 58.0, 62.6, 42.7, 49.2 and 67.4 mS
       at tt, slow, slow_hot, fast and fast_cold on the realistic view
       (open, section 11)
   * - bias_mirror
     - 156.0 x 127.1 um
     - DAC unit current 1.98 to 2.30 uA: met at every corner

The gain cell carries its DC currents within the kit's current-density
limits at 125 C. vss and vdd run on TopMetal1 along the cell edge with pins
at both ends, the M3 drain and source run on 3 um buses of three layers to
the right edge, where the line and Ln pins sit, every RF gate bar is fed
from both ends, and a p+ ring surrounds the cell. Its extraction is
simulated with the kit's pre_layout=1 estimate on M1, M2 and M3 and with
the resistance of their drawn gate feeds (0.98, 3.16 and 1.01 ohm), which
the layout script computes from the drawn geometry.

.. image:: gain_cell_layout.png
   :width: 70%

.. image:: bias_mirror_layout.png
   :width: 70%

10. Trim logic
==============

``trim_sar`` is the only logic of the IP. It holds the code register, the
search state, the end-code check and two-flop synchronisers on test_en,
start and cmp, 26 registers in all, clocked by the tester. The search timing is given in
section 3.2. The block is timed against the tester clock of 10 MHz. The
tester must change its inputs 5 to 30 ns after a rising edge of clk and
strobe code, done and range_err at least 30 ns ahead of the next edge. cmp
has no phase to clk, so only its wire is bounded (10 ns). The flow counts
unconstrained endpoints and check_setup warnings as violations.

The logic is checked by a self-checking testbench in Icarus around a model
of the replica current against the code (every code as a target, end
codes inside and outside the window, mismatch offsets from a fixed seed,
abort by test_en, a start during a search, a comparator that changes
between sampling and deciding, host restore with and without clk, start
held through reset) and by a reset bench that
counts unknown outputs at every clock for 200 clocks after rst_n rises. It
is taken through the kit's stock OpenROAD flow by ``flow/flow.sh``, with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 %
derate. The figures are given in the following table (run A).

.. list-table::
   :header-rows: 1
   :widths: 56 14 30

   * - Figure
     - Limit
     - Value
   * - Failed checks of the testbench (98 cases)
     - 0
     - 0
   * - Unknown output bits after reset (5 sequences)
     - 0
     - 0
   * - Routing, DRC, unconstrained-endpoint and check_setup violations
     - 0
     - 0
   * - Worst setup or hold slack at slow
     - >= 0 ns
     - 0.402 ns
   * - Worst setup or hold slack at fast
     - >= 0 ns
     - 0.138 ns
   * - Die and core
     - printed
     - 150 x 150 um, 100 x 100 um core

The slacks come from OpenSTA on the routed block, one corner a session with
that corner's Liberty alone and parasitics extracted by OpenRCX from the
routing. The platform gives one typical RC corner, which is scaled by
+11 % at slow and -11 % at fast. Each figure is the worst of setup and hold
at its corner.

11. Open items
==============

The items that stay open are given in the following table, each with its
best figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Best figure and reason
   * - Trim with mismatch at five corners
     - Run A (extracted core): 3 of 100 samples end outside 5 %, worst 6.53 %
       at fast_cold, 6.00 % at slow and 5.11 % at fast. The budget of half
       a step, 2.5 sigma of the cell-to-replica mismatch and the comparison
       error is met only at slow_hot. It needs copy devices at their diodes'
       drain voltages, so that a finer step fits, or more M2 area, and a
       faster comparison near a code boundary at -40 C. Three attempts are
       recorded in the design notes (2.13 and 2.15).
   * - Trial settling at -40 C
     - ``make boundary`` at slow (2026-12-22, extracted core, the build
       before the redrawn gain cell): near a code boundary the search keeps
       a bit while the replica is up to 0.9 to 1.8 % above the reference
       plus the half step, so it can end up to half a step high. The iref
       node and the gate of the half-step source recover too slowly after a
       trial (design notes 2.15).
   * - Gain cell's own Gm row
     - 58.0, 62.6, 42.7, 49.2 and 67.4 mS at 10.6 GHz at tt, slow,
       slow_hot, fast and fast_cold against at least 60.9 mS, on the
       realistic view (``signoff run signoff/gain_cell.toml``). The bound
       was met only on the pre_layout=0 view, and four attempts are
       recorded in the design notes (5.8). The amplifier rows that the cell
       serves are met on the same view.
   * - Noise figure (stretch)
     - 6.35 dB at slow_hot against 5.5 dB, and above 5.5 dB at four corners
       (run A, extracted core, estimate from .noise with the source's noise
       at the corner's temperature, not at 290 K). It gates nothing.
   * - Variable-gain mode
     - not part of this design.
