.. ============================================================================
.. design_notes.rst      design failures met so far, causes and fixes
.. ============================================================================

==================
PHODA design notes
==================

PHODA is a three-stage distributed amplifier whose gain cells drive regulated
cascodes, with a cell bias current that a 4-bit search trims against a tester
reference. Each design failure met so far is noted below with its cause, its
fix and the run that showed it. Nothing is drawn yet, so every figure comes
from the schematic.


1. Signal path
==============

1.1 Gain droop in the first cut
-------------------------------

The first cut had M1 at 80 um, RL1 on the far side of Lm and a 5 nH choke.
Its S21 fell from 11.5 dB at 3.1 GHz to -0.4 dB at 10.6 GHz. Ln (1.4 nH)
resonated with the regulated node, and the 400 ohm booster load with the gate
of M3 put a pole near 2.6 GHz. Ln was reduced to 0.5 nH, the booster load was
lowered, and the gate of M3 was given a 1 pF bypass with 20 ohm of damping.
The droop was seen in scratch sweeps of the amplifier in ngspice, on the
schematic. Flatness is still missed at every corner and stands in
``signoff/pending`` (section 1.5).

1.2 Output conductance of the cell
----------------------------------

With M3 at 240 um the output conductance of the cell was 13 mS at 10.5 GHz,
which costs about 1.5 dB of drain-line loss per tap. It comes from the
gate-drain capacitance of M3 into the booster load and from the gate and
substrate network of the RF model. Half of it vanishes with rfmode=0 on M3,
but the RF devices must keep the RF model. M3 was reduced to 160 um and its
gate bypassed (section 1.1), and the remaining loss is accepted. The figure
was seen in scratch sweeps of the cell in ngspice, on the schematic.

1.3 Gate-line loss
------------------

With M1 at 160 um the taps lost about 4 dB from the first to the last at
10.6 GHz. The loss comes from the input conductance of M1, through Miller
feedback and gate resistance. M1 was reduced to 70 um at 5 mA, and the
0.73 nH gate-line sections are padded to about 270 fF. The loss was seen in
scratch sweeps of the amplifier in ngspice, on the schematic.

1.4 Booster loop gain
---------------------

Once RL4 is cut for headroom (section 2.1), the loop gain of the booster
(gm4 RL4) is about 0.8, so the regulated cascode gives little boost at RF.
The lower load is kept because the S-parameter runs (``sparam``, on the
schematic) showed slightly more gain with it. ``rgc_loop`` finds the loop
gain below unity at every frequency from 10 MHz to 100 GHz (at most -6.1 dB,
at slow), so the phase margin figure is 180 deg and says nothing about
damping. The row is met, but a loop with more booster gain will need its
crossings measured.


1.5 Flatness attempts
---------------------

Flatness is the row furthest from its limit. Each attempt below was a
bounded random search over the cell and line sizes in a scratch copy of the
amplifier in ngspice (ideal bias currents, the same device models), scored
at tt, slow and fast, and the best point was then run in ``sparam`` on the
schematic.

The attempts are summarized in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Best flatness
     - Average S21
   * - Cell and line sizes, 200 fF sections
     - 5.8 to 6.2 dB
     - 5.8 to 6.1 dB
   * - Lower line cutoff for tilt, M1 80 um, M2 WL 20 um²
     - 5.1 to 6.2 dB
     - 8.9 to 10.4 dB
   * - RC source degeneration on M1 (tt only)
     - 4.1 dB
     - 7.1 dB
   * - M2 WL 16 um², M3 160 um, 270 fF sections, M1 at 5 mA
     - 3.6 to 4.7 dB
     - 9.8 to 10.7 dB

The last row is the present design. The spread that remains comes from the
cell (70 to 45 mS from 3.1 to 10.6 GHz in ``cell_gm``) and from 3 to 4 dB
of line loss at the top of the band, from the input conductance of M1, the
output conductance of M3 and the Q of 10.

1.6 Corner crossings
--------------------

``make crossings`` runs the shortest bench of each block at crossings of the
ranges that the corners leave out. With fast transistors at 85 C and
1.08 V the average S21 is 8.2 dB and the 6 GHz gain 9.1 dB. With fast
transistors and slow passives at 1.32 V and 85 C the VGS/R reference falls
to 34.5 uA (-31%), the cells sit 17.7% low at the reset code and the search
ends with range_err. Both are listed in ``signoff/pending``. With slow
transistors and fast passives every block works and the trim ends within
2.7%. All figures are from the schematic.

2. Bias and trim
================

2.1 Trim ended at 1111 at slow
------------------------------

The search ended at 1111 at slow, because no code reached the 5.0 mA target.
M2 had 0.26 to 0.29 V of VDS at slow, close to VDSsat, so the stack current
compressed. The mirror diode sits at VDS = VGS and does not see this, and the
untrimmed cell current was 14.5% low. The booster load was cut to 100 ohm (a
drop of 0.05 V) and the booster widened to 24 um. The search then ended on
code 14 at slow with 3.2% error, and with the present sizes it ends on
code 14 within 1.5%. All results come from ``trim`` at slow, on the
schematic.

2.2 Tester clamp leakage at 85 C
--------------------------------

The clamp diode on the tester source leaked 0.67 mA at 85 C, and the search
at fast ended on code 10 with 13% error. The bench models this diode with
n = 0.3, and the model scales its saturation current as exp(Eg/(n VT)), so
the small n makes the leakage climb steeply with temperature. The temperature terms of that diode (eg, xti)
are held off, because it models test equipment and not the IP. The leakage
was seen in ``trim`` at fast, on the schematic.

2.3 Reference limit cycle
-------------------------

After a 10 ns supply ramp the reference settled into a 3.5 MHz limit cycle
between 17 and 97 uA. The large gates of the mirror PMOS put a pole near
30 MHz, and a second, positive loop took over. The mirror PMOS are now
10u/1u, with a 3 kohm rppd under MN2 and 4 pF on node na, which leaves at
least 66 deg of margin at every corner. The limit cycle and the margins were
seen in scratch transient and loop-gain runs of the reference in ngspice, on
the schematic. ``startup`` now runs both supply ramps at every corner.

2.4 DAC unit current
--------------------

The DAC sits about 7% above its ideal unit current, because its long-L legs
run at a higher drain voltage than the reference diode. The error is
systematic and equal in every leg, and it is absorbed in the copy ratios.
It was seen in ``bias_dc``, on the schematic.

2.5 Half-step source
--------------------

The half-step current moves by 3.4 to 4.5% between 0.8 V and vcm, against a
goal of 2%, because a PMOS from vdd cannot hold its current with 0.14 V
across it. The source is sized for accuracy at vcm, the trip point of the
comparator, where the decision is taken. This is recorded and not fixed. The
figures come from ``bias_dc``, on the schematic.


3. Test circuits
================

3.1 Comparator offset
---------------------

The first comparator had 30 to 70 mV of offset and no switch point above
1 V of common mode. The inverter threshold was far from the balance point of
the 5T stage, and the input pair went into triode. The load PMOS are now wide
10u/1u devices, the input pair is 1u/2u, and the inverter pull-down is taken
from the tail mirror. The offset is now below 1.4 mV at tt and fast. The
offsets were seen in ``cmp_dc``, on the schematic.

3.2 Test mux on-resistance
--------------------------

With 10 um switches the mux reached 12 kohm of on-resistance at slow near
0.56 V, where both switch devices are below threshold. The switches are now
80u/0.13u, for 1.27 kohm at worst, at the cost of 214 nA of off leakage at
fast. The figures come from ``amux_dc`` at slow and fast, on the schematic.

3.3 Detector output at slow
---------------------------

With a 45 kohm input bias resistor the detector output was too low at slow.
The resistor is now 10 kohm, and out stays above 0.43 V at slow. The levels
were seen in ``det_law`` at slow, on the schematic.

3.4 Mux read settling
---------------------

With the tone on, amux_out settles with a time constant of about 140 ns,
the output resistance of the detector into the 10 pF of the tester's meter,
and every switch of the mux kicks it by about 2.3 mV, three to four times the
detector rise. A read settled to the last 0.1% needs about 1 us, which a
transient with a 6 GHz tone cannot afford. ``testmode`` therefore waits
800 ns for each read with the tone off and extrapolates the two reads with
the tone on from three 40 ns averages, assuming single-pole settling. It
checks the extrapolation on a waited read and fails above 3%; the two agree
within 0.35% at every corner. The circuit itself is unchanged: smaller mux
switches or a lower detector output resistance would shorten the read. The
figures come from ``testmode`` on the schematic.

3.5 Detector rise
-----------------

With -25 dBm at 6 GHz the detectors rise by only 0.54 to 0.70 mV, below the
square-law estimate for a diode in weak inversion, because the diode runs in
moderate inversion (gm/Id about 22/V at 10 uA) and the input tap loads the
line node through 3.1 kohm. The ratio of the two rises still reads the gain
within 0.33 dB of the AC S21 at every corner after the calibration at tt.
The figures come from ``testmode`` and ``det_law`` on the schematic.


4. Benches and models
=====================

4.1 Parameter without pi
------------------------

The first inductor model wrote w0 as 2*pi*6e9 in a .param line, and every
inductor failed to evaluate, because ngspice's parameter parser knows no pi.
w0 is now written as a number. The failure was seen in the first scratch run
of the amplifier.

4.2 Comparison read as a redirect
---------------------------------

The first ``trim`` deck compared levels with ">" in its .control block,
which ngspice takes as an output redirect, so every run failed with
"ambiguous output redirect". The comparisons use the gt operator now.

4.3 S21 read as the port voltage
--------------------------------

The first whole-circuit AC check printed 20 log10 of the output port voltage
instead of S21 = 2 v(rf_out), so it read 6 dB low (4.8 in place of 10.8 dB
at 6 GHz). The measurement code takes S21 from the port voltages by its
tested formula, and no bench prints a raw port voltage as a gain.

4.4 Replica model of the logic bench
------------------------------------

When the DAC moved to 26 + code units, the case bench of the trim logic
still modelled the replica as 28 + code, and its two boundary cases failed
(1010 and 1001 in place of 1000 and 0111). The model and the boundary
references (33.49 and 33.51 units) now follow the DAC.
