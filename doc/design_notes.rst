.. ============================================================================
.. design_notes.rst      design failures met so far, causes and fixes
.. ============================================================================

==================
PHODA design notes
==================

PHODA is a three-stage distributed amplifier whose gain cells drive regulated
cascodes, with a cell bias current that a 4-bit search trims against a tester
reference. Each design failure met so far is noted below with its cause, its
fix and the run that showed it. Each figure says whether it comes from the
schematic or from the extracted layout of the drawn leaves (gain_cell and
bias_mirror). Scratch sweeps were run in ngspice outside the project, on
the same kit models, in a flat copy of the amplifier whose cell and line
sizes were parameters; they are named as such.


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
schematic. The flatness that remained was traced later to the gate
resistance of the RF model (section 1.9).

1.2 Output conductance of the cell
----------------------------------

With M3 at 240 um the output conductance of the cell was 13 mS at 10.5 GHz,
which costs about 1.5 dB of drain-line loss per tap. It comes from the
gate-drain capacitance of M3 into the booster load and from the gate and
substrate network of the RF model. Half of it vanishes with rfmode=0 on M3,
but the RF devices must keep the RF model. M3 was reduced to 160 um and its
gate bypassed (section 1.1). Most of the remaining loss came from the gate
resistance that the RF model gives a multi-finger device (section 1.9). The
figure was seen in scratch sweeps of the cell in ngspice, on the schematic.

1.3 Gate-line loss
------------------

With M1 at 160 um the taps lost about 4 dB from the first to the last at
10.6 GHz. The loss comes from the input conductance of M1, through Miller
feedback and gate resistance. M1 was reduced to 70 um at 5 mA, and the
0.73 nH gate-line sections are padded to about 270 fF. The loss was seen in
scratch sweeps of the amplifier in ngspice, on the schematic.

1.4 Booster loop gain
---------------------

The booster M4 is a common-source stage whose load RL4 sets the M3 gate, so
the drop I4 RL4 comes straight out of the M2 margin at slow. Its loop gain
is gm4 RL4 = (gm4 / I4) I4 RL4, which at a given drop does not depend on the
size of M4. The margin leaves 20 to 30 mV, and gm4 / I4 is 9.8 /V at the
mirror's current density (6.87 mS at 0.70 mA, operating point at tt), so
gm4 RL4 is about 0.27 at tt. ``rgc_loop`` finds the loop gain below unity
at every frequency from 10 MHz to 100 GHz at codes 0000 and 1111 (its peak
is -10.7 to -12.3 dB over the corners in the clean-clone CI run), prints
that no unity crossing exists (loop_crossings = 0), and reports 180 deg,
which says nothing about damping. Section 1.10 gives what the booster adds all the
same.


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

The last row was the design of the first build. The spread that remained
came from the cell (70 to 45 mS from 3.1 to 10.6 GHz in ``cell_gm``) and
from 3 to 4 dB of line loss at the top of the band. Section 1.9 gives the
cause of both.

1.6 Corner crossings of the first build
---------------------------------------

``make crossings`` runs the shortest bench of each block at crossings of the
ranges that the corners leave out. With fast transistors at 85 C and
1.08 V the average S21 is 8.2 dB and the 6 GHz gain 9.1 dB. With fast
transistors and slow passives at 1.32 V and 85 C the VGS/R reference falls
to 34.5 uA (-31%), the cells sit 17.7% low at the reset code and the search
ends with range_err. Both are listed in ``signoff/pending``. With slow
transistors and fast passives every block works and the trim ends within
2.7%. All figures are from the schematic.

1.7 Gain budget at five corners
-------------------------------

The average S21 of the amplifier is about 75 Gm times a line factor, with
Gm the short-circuit transconductance of one cell (three cells, 25 ohm on
each side of a tap). The line factor holds the loss of both lines and the
summing of the three taps. It was measured as S21 over 75 Gm, with Gm from
the cell alone on its own bias and S21 from the amplifier at the code that
the search finds.

On the first build the line factor fell to -3.8 dB at 10.6 GHz at slow_hot
and -4.1 dB at fast_cold, while the cell Gm fell from 47 to 27 mS (slow_hot)
and from 90 to 59 mS (fast_cold) across the band. An injection of a test
current at each drain tap showed 1.6 dB of drain-line loss for each section
at 10.6 GHz, four times the loss of the Q = 10 inductors alone, so most of
the tilt came from the cells' own input and output conductance.

The budget of the redesigned cell is given in the following table. The
needed Gm is the one that gives 10.5 dB with the measured line factor. Every
figure comes from scratch ngspice runs of the schematic devices at the code
found at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Corner
     - f (GHz)
     - Line factor (dB)
     - Needed Gm (mS)
     - Cell Gm (mS)
     - A1 = gm1 Z1
     - \|Z1\| (ohm)
   * - slow_hot
     - 3.1
     - +0.45
     - 42.4
     - 52.7
     - 1.61
     - 63.5
   * - slow_hot
     - 6
     - -0.65
     - 48.1
     - 51.9
     - 1.58
     - 62.0
   * - slow_hot
     - 8
     - -1.25
     - 51.6
     - 56.4
     - 1.70
     - 66.8
   * - slow_hot
     - 10.6
     - -2.28
     - 58.1
     - 57.2
     - 1.72
     - 67.5
   * - fast_cold
     - 3.1
     - -0.72
     - 48.4
     - 76.2
     - 1.87
     - 56.1
   * - fast_cold
     - 6
     - -0.87
     - 49.2
     - 82.5
     - 2.00
     - 59.9
   * - fast_cold
     - 8
     - -0.81
     - 48.9
     - 92.2
     - 2.21
     - 66.0
   * - fast_cold
     - 10.6
     - -1.75
     - 54.6
     - 84.1
     - 1.97
     - 58.9

The cell Gm rises by 0.7 to 0.9 dB across the band at both corners, against
a line factor that falls by 2.7 dB at slow_hot and 1.0 dB at fast_cold, so
the flatness is held to about 1 dB. The interstage is a pi network: the M1
drain with CN1 (140 fF), Lm (1.62 nH) and the M2 gate, with RL1 (75 ohm) at
the M1 drain where it damps the pair. \|Z1\| stays between 56 and 68 ohm
from 3.1 to 10.6 GHz, where the first build's fell from 82 to 50 ohm
(slow_hot).

The headroom of the stack at 1.08 V is given in the following table (same
runs, M2 margin read as VDS - VDSsat).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - M3 gate (V)
     - VGS3 (V)
     - xa (V)
     - VDSsat2 (V)
     - M2 margin (mV)
   * - slow (1.08 V, -40 C)
     - 1.066
     - 0.725
     - 0.338
     - 0.222
     - 116
   * - slow_hot (1.08 V, 85 C)
     - 1.065
     - 0.680
     - 0.382
     - 0.247
     - 135
   * - fast_cold (1.32 V, -40 C)
     - 1.308
     - 0.655
     - 0.650
     - 0.221
     - 429

The margin came from M2 at L = 0.13 um and W = 104 um (a lower VDSsat at
5 mA than 80/0.2 um) and from M3 at 180 um, while the booster load dropped
only 10 mV. In ``sparam`` with the extracted leaves the M2 margin was 110 mV at
slow and 132 mV at slow_hot. The booster of section 1.10 drops 20 to 30 mV,
and with four more M3 fingers the margin is now 107 and 119 mV.

1.8 Redesign attempts
---------------------

Each attempt was a bounded evolution search over the cell and line sizes
in the scratch copy of the amplifier, scored at the corners named, with the
code of each corner picked from the cell currents as the search does. Its
best point was then run at the five corners. The average S21 and flatness of
each are given in the following table (dB, tt / slow / slow_hot / fast /
fast_cold, scratch runs of the schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Average S21
     - Flatness
   * - First build (``sparam``, commit cc1b165)
     - 10.69 / 10.16 / 6.80 / 9.80 / 12.60
     - 3.97 / 4.71 / 3.99 / 3.60 / 3.90
   * - 1. M2 at L 0.13 um, RL1 100 ohm with 1 nH of shunt peaking
     - 13.48 / 13.21 / 10.58 / 12.68 / 14.95
     - 3.49 / 3.85 / 3.64 / 3.23 / 3.41
   * - 2. Series and shunt peaking searched, rppd load, M2 margin of 100 mV
     - 11.47 / 12.02 / 9.07 / 10.33 / 13.07
     - 1.57 / 1.94 / 1.74 / 2.05 / 1.98
   * - 3. As 2, with 70% of RL1 in rsil to follow gm over temperature
     - 10.95 / 11.44 / 8.86 / 9.76 / 12.04
     - 1.85 / 2.12 / 2.18 / 1.59 / 2.23
   * - 4. As 2, with an rsil resistor across the load
     - 10.65 / 11.21 / 8.80 / 9.42 / 11.14
     - 1.77 / 2.12 / 2.12 / 1.36 / 1.48
   * - 5. Single-finger RF devices, pi interstage with CN1
     - 13.95 / 14.71 / 11.47 / 12.29 / 15.11
     - 0.72 / 0.70 / 0.81 / 0.88 / 1.13
   * - 6. As 5, Lm, Ln and lines searched on the extracted cell (present
       design, extracted core)
     - 13.99 / 14.68 / 11.66 / 12.73 / 15.24
     - 0.66 / 0.73 / 0.97 / 0.88 / 1.26

Attempts 1 to 4 kept the multi-finger RF devices of the first build and
could not bring the flatness below about 1.4 dB with the M2 margin held at
100 mV, because the search traded gain for bandwidth until M1 and RL1 sat at
their lower bounds. In attempt 3 the rsil part of RL1, in series with the
shunt-peaking inductor, raised the low-frequency gain at 85 C but lowered
the resonant peak, so the tilt moved with temperature. In attempt 4 the
search used a 650 um rsil resistor mostly as a lossy capacitor at the M1
drain. That finding led to the explicit CN1 of attempt 5. Row 5 is from
``signoff sim signoff/phoda.toml sparam --schematic`` at the five corners,
with MV2 at 6.3 um (section 2.6). Row 6 is from ``signoff run`` with the
drawn gain cells and mirror, after the outside inductors and pads were
searched again on the extracted cell (section 5.2).

1.9 Gate resistance of multi-finger RF devices
----------------------------------------------

The kit's RF model (rfmode=1) gives a multi-finger device far more gate
resistance than the same fingers as separate devices. A scratch AC run of
M1's size at tt gave a series input resistance of 43 ohm for w=70u ng=35,
and 4.5 ohm for w=2u ng=1 m=35. The extracted cell is simulated finger by
finger, so its Gm at 10.6 GHz was 70.7 mS where the schematic gave 44.9 mS
(``gain_cell_gm``, tt). The gate resistance of M1 loaded the gate line, and
the gate resistance of M3 with its drain capacitance loaded the drain line.
Both caused most of the tilt of the first build.

M1, M2 and M3 are now given in the schematic as single-finger devices
repeated with m, which is the form of the drawn fingers, and the layout
draws a gate contact for each finger. The schematic keeps the kit's
pre_layout=1 estimate of the layout parasitics, and the extracted cell uses
pre_layout=0 with the extracted wiring. With the first build's sizes in this
form the amplifier gave 12.93 dB average and 1.76 dB flatness at tt (scratch
runs, schematic), which shows how much of the missed flatness came from the
model form.

1.10 What the booster adds
--------------------------

The first booster shared the M3 gate with CG3 (1 pF) and RG3 (20 ohm), which
held that node near 15 ohm in band, so M4 at 0.27 mA added 0.10 to 0.17 dB
at 10.6 GHz. CG3 and RG3 are gone, and the M3 gate now carries only RL4,
M4's drain and the stopper RST. With M4's gate AC-grounded at its DC level
(``sparam`` prints booster_gain_10g6_db) the M3 gate then follows the M3
source through Cgs3 and loses gain at the top of the band, which the
working booster more than restores. The booster was sized in five steps,
each run at the five corners in ``sparam`` and at tt in ``power`` on the
extracted cell with pre_layout=1 and 1 ohm gate feeds (scratch runs,
before the cell was redrawn). The figures are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 46 22 16 16

   * - Cell
     - Booster at 10.6 GHz (dB)
     - M2 margin at slow (mV)
     - Typical power (mW)
   * - No CG3 and RG3, M4 6 fingers, RL4 rppd 40 ohm
     - 0.32 (fast) to 0.65
     - 111
     - 41.7
   * - M4 16 fingers, RL4 rppd 40 ohm
     - 0.82 (fast) to 1.63
     - 93
     - 43.1
   * - As above, RL4 rppd 27 ohm, Ln 0.45 nH
     - 0.85 (fast) to 1.61
     - 101
     - 41.8
   * - RL4 rsil 4 x 20 um
     - 1.10 (fast) to 1.57
     - 101
     - 41.8
   * - RL4 rsil 3 x 17.2 um, M3 40 fingers, outside parts chosen again
     - 1.13 (fast) to 1.84
     - 107
     - 41.9

On the redrawn cell with the outside parts chosen again (section 1.11) the
booster adds 1.17 (fast) to 1.89 dB, the margin is 107 mV at slow and
119 mV at slow_hot, and typical power is 41.68 mW (clean-clone CI run).

The fast corners set the booster and the cold ones the margin. rppd is
lowest at fast (bcs, 85 C), so the drop that slow allows leaves least load
there. rsil rises by 3100 ppm/K, so its value at fast is about 40% above the
value that gives the same drop at slow (an estimate from the sheet
resistances and temperature coefficient of the process specification), and
the booster at fast rose from 0.85 to 1.10 dB at the same margin. Four more
M3 fingers raised the margin at slow by 8.6 mV (101.1 to 109.7 mV with the
4 x 20 um load), which pays for a longer RL4. More M4 current was tried as
well (20 and 24 fingers with M3 at 40 and rppd loads of 33 and 27 ohm): at
about the same drop it gave no more than 0.79 dB at fast, as gm4 RL4 =
(gm4 / I4) I4 RL4 predicts, and by its branch currents it would have taken
typical power above the 42.4 mW budget. The power for M4
comes from M1, which went from 27 to 25 fingers (section 2.14).


1.11 Outside parts chosen again on the realistic view
-----------------------------------------------------

With pre_layout=1, the drawn gate feeds, the new booster and the redrawn
cell, the outside parts and the interstage of section 5.2 no longer fitted:
the interstage resonated lower and slow_hot fell below 10 dB of average
S21. Lm, Ln, the gate and drain sections, their pads, CN1 and RL1 were
searched again with a bounded Nelder-Mead search in scratch AC runs of the
whole amplifier at the code found at each corner. Its score was the least
margin over the five corners of the average S21 to 10 dB, of the flatness
to 1.5 dB, and of half the margin of S11 and S22 to -10 dB, so that the
port match keeps 3 dB in hand. The values before and after are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - Before
     - Now
   * - Lm
     - 1.15 nH
     - 1.18 nH
   * - Ln
     - 0.21 nH
     - 0.41 nH
   * - Gate-line section, pad
     - 0.77 nH, 96 fF
     - 1.086 nH, 94 fF
   * - Drain-line section, pad
     - 0.72 nH, 105 fF
     - 0.728 nH, none
   * - CN1
     - 140 fF
     - 245 fF
   * - RL1
     - 75 ohm
     - 82 ohm

The larger Ln peaks the regulated node near the top of the band, where the
extra gate capacitance of the realistic view had moved the interstage
resonance down. The drain line needs no pads, because the forty M3 drains
give each section its capacitance, and a search without them ended at the
same score as one with pads of 6 fF. Flatness at slow_hot and at fast_cold
ends equal in the search, because the cell's tilt moves in opposite
directions at the two corners. The optimistic view (pre_layout=0), which
``sparam`` still prints, now peaks by 1.6 to 3.5 dB across the band,
because the parts are chosen for the realistic one.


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


2.6 Trim window at five corners
-------------------------------

With the redesigned cell and the first mirror diodes (MV2 at 6.5/0.13 um,
a copy of one M2 finger) the search at slow_hot ended with range_err: the
untrimmed current at code 0111 spanned -16.7% (slow_hot) to +16.0%
(fast_cold), while codes 1 to 14 correct -18.5% to +24.5%. MV2 at 6.3 um
moved the spread into the middle of the window, but left the typical part
1.7% high, and the 20-sample row at tt then ended at 5.3%. MV2 is now 6.4 um,
which puts the typical part on code 0111 (+0.09%). The untrimmed current at
the five corners is +0.09%, -11.9%, -15.3%, +8.9% and +18.0% (tt, slow,
slow_hot, fast, fast_cold), and the search ends within 1.5% at every corner
(``signoff run``, extracted leaves). The spread of 33 points comes from the
reference (VGS/R) and from the mirror, whose ratio itself moves by about
10% from ss to ff.

With 20 mismatch samples at slow and at slow_hot (``make trim-mismatch``),
11 of the 40 searches end outside 5%, up to 20.9% at slow_hot, most of them
with range_err. The shared bias chain adds a random spread of about 3.5%
(one sigma) to the untrimmed current, mostly from the single MV2 diode, on
top of the corner spread, and a 4-bit window of 43 points cannot hold both.
A run with MV2 as four separate 6.35 um diodes and its copy scaled by four
(schematic, slow_hot) still had 6 of 20 samples outside. The window needs a
mirror whose ratio does not move with the MOS corner (section 2.7). The
window was then rebuilt from the measured spread (2.9 to 2.13), and the
``make trim-mismatch`` run was dropped once the locked rows took 20 samples
at every corner.

2.7 PTAT reference over rsil
----------------------------

A PTAT reference was tried in place of the VGS/R core: two NMOS in weak
inversion at a ratio of 8 put about 60 mV across an rsil resistor, and
rsil's +3100 ppm/K follows the PTAT voltage, so the current moves by less
than 2% from -40 to 85 C and by about 1% from ss to ff. Its remaining spread
is the rsil corner (6.02 to 7.98 ohm/sq, -12.3% to +16.3%), and over the
five corners and three crossings it spanned -15.0% to +21.1%, against -31%
to +35% for VGS/R. The M2-copy current at code 0111 got worse at the main
corners (-24.3% at slow, +22.3% at fast), because the VGS/R reference rises
at ss and falls at ff, which partly cancels the mirror's own movement. The
VGS/R reference was kept. A flat reference will only pay once the mirror's
ratio is made independent of the MOS corner (its DAC stage and output
copies run at drain voltages that differ from their diodes). The figures
come from ``bias_dc`` on the schematic.


2.8 Drift of a part trimmed once
--------------------------------

``make drift`` runs the search at tt (code 0111) and holds that code at the
other corners. The cell current and the amplifier then follow the reference
and the mirror over process and temperature, as given in the following
table (extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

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

These figures come from the redrawn gain cell on the realistic view
(section 5.6). On the optimistic view of the build before, a part trimmed
once held 10.54 dB at slow_hot. Now it falls to 9.04 dB there, 15% low in
current, while the search at slow_hot keeps 10.31 dB, so a part must be
trimmed in the conditions where it runs or carry a code chosen for its
temperature.


2.9 Gate-bias diodes of separate fingers
----------------------------------------

With one MV2 finger (6.4/0.13 um) the random spread of the untrimmed
current was 3.5% (one sigma) over 20 samples, about 80% of its variance from
that finger, so the corner offset and the spread together overran the
window (2.6). MV2 is now four separate fingers of M2's own size
(6.5/0.13 um) and MV1 two separate fingers of M1's size (2/0.13 um), each
drawn beside the copy that feeds it, and the copy ratios were scaled to
keep the cell currents. ``make extract`` keeps these fingers apart, so each
carries its own mismatch draw. The shared spread fell to 1.8 to 2.0% at the
five corners (40 samples a corner, DC operating points of the whole circuit
at code 0111, scratch runs on the extracted cells with the mirror
schematic). The larger diodes cost 1.2 mA of supply current (2.14). Fewer
fingers would save power but widen the window that the spread needs, and
with two fingers the needed reach grows by about 1.3 points.

2.10 Window from the corner spread
----------------------------------

The window is sized from the mean and sigma of the untrimmed current at each
corner, so that the mean plus or minus three sigma at every corner lies
within the reach of codes 0001 and 1110. The DAC now gives I_u (18 + code),
and the copy ratios put the typical part on code 0111. The trim bench prints
the correction that each part needs at the reset code (reach_need_pct) and
the corrections that codes 0001 and 1110 give (reach_low_pct and
reach_high_pct), measured in the same transient by loading those codes
after the trimmed read. The figures of the 20 mismatch samples at each
corner (``signoff run``, extracted core) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 22 22 10

   * - Corner
     - Mean at 0111 (%)
     - Sigma (%)
     - Needed, mean +- 3 sigma (%)
     - Reach of 0001 / 1110 (%)
     - Codes found
   * - tt
     - +0.66
     - 1.90
     - -6.0 to +5.3
     - -21.9 / +24.7
     - 6 to 8
   * - slow
     - -11.21
     - 1.83
     - +6.1 to +20.0
     - -22.4 / +24.9
     - 9 to 12
   * - slow_hot
     - -14.63
     - 1.51
     - +11.2 to +23.7
     - -21.8 / +24.4
     - 11 to 13
   * - fast
     - +9.58
     - 1.92
     - -13.3 to -3.7
     - -21.1 / +23.8
     - 3 to 5
   * - fast_cold
     - +18.86
     - 2.39
     - -20.7 to -10.5
     - -21.8 / +24.7
     - 1 to 3

The narrowest margins are 0.7 points at slow_hot and 1.1 points at
fast_cold, so the window is set by these two corners. With the booster and
the redrawn cell of sections 1.10 and 5.7 the slow_hot mean moved to
-15.04% (sigma 1.52%), because the booster's drop leaves M2 13 mV nearer
its knee there, and its margin fell to 0.1 point (clean-clone CI run of
this build). No search of the 100 samples ended with range_err. No search of the
100 samples ended with range_err. An offset of 20 units (scratch runs)
left fast_cold short by 1.8 points, and 18 units centre the two corners.
At the three crossings of ``make crossings`` (extracted core) the
untrimmed error is 5.2 to 13.0%, the search ends within 1.9 to 2.6%, and
every row holds.

2.11 End codes and the half-step sink
-------------------------------------

A search that decides 0000 or 1111 now makes one more comparison at that
code, with the same timing as a trial. At 0000 the half-step source adds to
the reference as in the search, and 0000 is kept when the replica is still
below the reference plus half a step. At 1111 the SAR raises half_sink,
which turns the half-step source off and a half-step sink on (MSK, 47 DAC
units behind the switch MSKW), and 1111 is kept when the replica is at least
the reference less half a step. Otherwise the previous code is restored
with range_err, as before. The source gives 94.6 uA and the sink 86.1 uA at
tt (``bias_dc``, schematic, with 44 sink units; the sink now has 47),
against half a cell unit of about 95 uA.

2.12 Half-step gate kicked by the iref swing
--------------------------------------------

At slow the first search with the new window ended on code 12 with the
cells 4.8% high, two codes above the static comparison (``trim``, mirror
schematic). The half-step source MPHO (1440/1 um) runs in weak inversion so
that it holds its current with 0.14 V across it, and every swing of the
iref node between about 0.35 and 1.35 V coupled through its gate-drain
capacitance into its gate, which MPH drives through a transmission gate
into about 12 pF, and MPHO carried 240 to 320 uA in place of 95 uA during the trials that
followed one with iref above vdd, where it had conducted in reverse. The gate
switch (MTH and MTHP) was 1/0.13 um and is now 8/0.13 um, and the same
search ends on code 11 (1.6%). The gate still recovers with a time constant
near 100 ns (2.15). The figures come from a transient of ``trim`` at slow with the
replica, half-step and iref currents saved.

2.13 Accuracy after trim with mismatch
--------------------------------------

Three designs were run with 20 mismatch samples at each of the five corners
(the locked seeds), with the figures given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design
     - Outside 5%
     - Worst
     - range_err
   * - Single MV2 finger, offset of 26 units (``signoff run`` of the
       full build, slow_hot and fast_cold only)
     - 12 of 40
     - 27.7% (fast_cold)
     - 12
   * - 1. Diodes of separate fingers, offset of 18 units, end-code check
       (``signoff sim``, mirror schematic)
     - 5 of 100
     - 7.0% (slow)
     - 0
   * - 2. As 1, with the wide half-step gate switch (``signoff sim``,
       drawn mirror)
     - 3 of 100
     - 6.0% (fast)
     - 0

The accuracy budget at each corner is half a step, plus 2.5 sigma of the
cell-to-replica mismatch, plus the error of the comparison. Its terms are
given in the following table (scratch runs of the DC operating point with
40 to 60 samples for the mismatch). The comparison was measured at slow
alone (``make boundary``). At the other corners the table carries the
0.5% allocated to it, which no run has measured.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - Half a step (%)
     - Cell to replica, sigma (%)
     - Comparison (%)
     - Budget (%)
   * - tt
     - 1.8
     - 1.15
     - 0.5
     - 5.2
   * - slow
     - 1.6
     - 1.27
     - 0.9 to 1.8
     - 5.7 to 6.6
   * - slow_hot
     - 1.5
     - 1.09
     - 0.5
     - 4.7
   * - fast
     - 1.9
     - 1.02
     - 0.5
     - 5.0
   * - fast_cold
     - 2.1
     - 1.20
     - 0.5
     - 5.6

The budget is met only at slow_hot, and the row stays in
``signoff/pending``. Two terms set it.

- The cell-to-replica mismatch is nearly all M2's threshold draw. Each cell
  deviates by 0.8 to 0.9% (one sigma) and the replica by 1.0 to 1.2%.
  Keeping M2's sixteen fingers apart in the extracted netlist, in place of
  four groups, did not lower it (60 samples at slow and fast_cold). Halving
  it needs four times M2's area, which puts four times its gate capacitance
  on the interstage.
- The step cannot be finer while the untrimmed current spans -14.6% to
  +18.9% over the corners. Of that spread the reference gives about
  -8% to +6.5% (VGS/R, mostly temperature). The rest comes from drain
  voltages that follow vdd: the DAC legs sit at the switch drain level while
  their diode sits at its own VGS (-6 to +5%, measured 0.32% of current for
  each 10 mV), the PMOS copies against their diode (-4.4 to +4.7%), and M2
  at the regulated node against MV2 at its VGS (-7.9 to +7.8%). Holding each
  copy at its diode's drain voltage (a cascode at the DAC legs, and a vb2
  loop whose copy stack of M3 and M2 fingers runs at the regulated node)
  would leave the reference alone, about 15 points, for which an offset near
  40 units and half a step near 1.2% fit.
- The comparison near a code boundary is slow at -40 C. The iref node sits
  at about vdd + 0.1 V after a trial in which the replica is below the
  reference and near 0.5 V after one in which it is above, and with a
  current difference of a few tens of uA the tester's 10 pF slews too slowly
  to cross vcm within two clock periods. ``make boundary`` at slow puts the
  code boundaries 0.9 to 1.8% below their static values (design notes 2.15).

2.14 Power budget
-----------------

The supply current of every branch in normal mode at tt, 1.2 V, 27 C and
code 0111 is given in the following table (DC operating point of the whole
circuit, extracted leaves with the redrawn gain cell, scratch run).

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Branch
     - Each (mA)
     - Total (mA)
   * - M2 and M3 stack, the cell bias current
     - 5.02
     - 15.06
   * - M1 (25 fingers)
     - 5.25
     - 15.76
   * - Booster M4 (16 fingers)
     - 0.70
     - 2.11
   * - MO2 into the four MV2 fingers
     -
     - 1.34
   * - MO1 into the two MV1 fingers
     -
     - 0.42
   * - DAC and its diode MPD
     -
     - 0.05
   * - MO4 into MV4
     -
     - 0.03
   * - Half-step diode MPH
     -
     - 0.02
   * - Reference
     -
     - 0.20
   * - vcm divider, detectors, logic buffers, sense mirror
     -
     - 0.07
   * - Total
     -
     - 35.06 (42.07 mW)

The booster took 1.31 mA more than the first build's 0.80 mA, and M1 went
from 27 to 25 fingers, which freed 1.27 mA. The ``power`` row, which averages a normal-mode transient at
the found code, reads 41.86 mW at tt, within the 42.4 mW budget. The M2
margin above VDSsat at slow and slow_hot is a row of its own (m2_margin of
``sparam``).

2.15 Trial settling at -40 C
----------------------------

``make boundary`` sweeps the tester reference at slow across the boundaries
of codes 9 to 12 and gives the following transient boundaries (``trim``,
extracted core), against the static ones from DC operating points of the
replica.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Boundary
     - Static (mA)
     - Transient (mA)
   * - 9 / 10
     - 4.840
     - 4.90 to 4.92
   * - 10 / 11
     - 5.002
     - 4.945 to 4.96
   * - 11 / 12
     - 5.164
     - 5.07 to 5.10

The search keeps a bit while the replica is up to 0.9 to 1.8% above the
reference plus the half step, so it ends up to half a step high near a
boundary. Three effects were found in scratch transients at slow.

- The iref node alone settles with a time constant of about 130 ns, and it
  starts each trial from about vdd + 0.1 V or from 0.55 to 0.7 V.
- After a trial that left iref above vdd, where MPHO runs reversed, the
  gate of MPHO is kicked by 10 to 20 mV and recovers with a time constant
  near 100 ns even with the wider gate switch of 2.12, because the diode MPH
  drives 12 pF. At the sample the half step is then 20 to 30 uA too large
  (0.4 to 0.6%). 200 pF on that gate (an experiment, not a design) put the
  10/11 and 11/12 boundaries within 0.3% of their static values.
- The 9/10 boundary stayed more than 0.3% off in every variant. Its deciding
  trial follows one in which the replica was in triode.

A resistor of 2 kohm from iref to vcm, which would hold the node near vcm,
stopped the transient from advancing after test mode was entered (over
100 s of CPU for 1.6 us). Connected in normal mode it holds iref at vcm, so
the replica's regulated node sits near 0.92 V, and when test mode starts
that node rises above vdd while the time step falls to 10 ps. Switched in by
test_en the resistor runs normally, but with a stiff copy of vcm (an
experiment with a controlled source) it moved the boundaries by less than
0.3%. The resistor was taken out, and this stays open with the accuracy row
(2.13). A clamp that holds iref below about vcm + 50 mV in test mode with
less than 2.5 uA of leakage at balance, together with a stiffer gate for
MPHO, is the next step.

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

With the tone on, amux_out settles with a time constant of 122 to 155 ns
over the corners, the output resistance of the detector into the 10 pF of
the tester's meter, and every switch of the mux kicks it by about 2.8 mV.
The first bench read the tone inside the search transient, and at 57 steps
a period of 6 GHz that transient took 1373 to 1426 s of CPU in a clean-clone
CI run. ``testmode`` now runs the search with the logic acting, then a
second transient at the found code with the code lines held as DC levels.
It waits 1 us for each read with the tone off and reads the time constant
of that channel from the same settling. Each read with the tone on follows
the read with the tone off on its channel, so no switch falls in it, and its
level is fitted with that time constant from 20 to 50 ns after the tone
starts. The fitted rises lie within 0.1% of those read from 240 ns slots.
The bench takes 65 to 70 s of CPU at every corner on the schematic. The
figures come from ``testmode`` on the schematic of the first build's cell.

3.5 Detector rise
-----------------

With -25 dBm at 6 GHz the detectors rise by only 0.5 to 1 mV, below the
square-law estimate for a diode in weak inversion, because the diode runs in
moderate inversion (gm/Id about 22/V at 10 uA) and the input tap loads the
line node through 3.1 kohm. ``testmode`` prints both rises (dv_in_mv and
dv_out_mv) at every corner. The ratio of the two rises reads the gain after
one calibration at tt, and the calibration is renewed with ``make
calibrate`` whenever the cell changes. The figures come from ``testmode``
and ``det_law``.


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
references (33.49 and 33.51 units) now follow the DAC. The DAC offset and
the reference now stand in one include (``tests/sar/dac_units.svh``, 18 and
25 units), from which the model and every case take their numbers.


4.5 Booster figure with CB on ground
------------------------------------

The first booster figure AC-grounded ng4 itself, which left CB (1.1 pF)
from xa to ground, and S21 at 10.6 GHz fell by 8 to 11 dB with the booster
"off". The figure measured the load on xa, not the loop. ``sparam`` now
moves M4's gate to a node held at ng4's DC level and AC-grounded there, so
CB and RB4 stay as drawn, and the booster adds 0.11 to 0.17 dB. The slip
was seen in ``sparam --schematic`` at five corners.

4.6 Extracted cell not recognised
---------------------------------

The RF-mode check first read only the comment line just above the
subcircuit. With a netlist of the project's own, signoff writes its
"extracted by the project" line above the netlist's own "* gain_cell"
comment, so the check
took the extracted cell for a schematic and skipped the pre_layout=0 rule.
It now reads every comment line since the previous subcircuit, and a test
case holds exactly that header. The slip was seen in the rf_devices and
gain_cell_extracted figures of ``sparam``.

4.7 Leaf bench after the amplifier's Lm changed
-----------------------------------------------

When Lm and Ln of the amplifier were moved to 1.15 and 0.21 nH, the same
change in the drawn gain cell's own bench lowered its Gm at 10.6 GHz to
50.9 mS at slow_hot, under the row's bound of 60.5 mS, which had been set
with the old Lm. The bench keeps Lm at 1.62 nH, where the interstage
resonates near 10.6 GHz and the row is most sensitive to the drawn
capacitance, and its bound is 80% of the schematic's typical figure
(60.9 mS). The failure was seen in ``signoff run signoff/gain_cell.toml``.

4.8 Tone window past the record
-------------------------------

The first tone runs of the ``model`` bench stopped the transient at the end
of the analysis window, and the tone reader refused every record, because
the last time point fell a rounding step short of the window. The
transients now run 0.1 ns past it.

4.9 Trim logic benches
----------------------

The case bench of the trim logic drives ``trim_sar`` from a model of the
replica against the reference. The replica carries (18 + code) DAC units
times a process factor plus a mismatch offset, the half-step source adds
half a unit at the same factor while test_en is high (and takes it away
while half_sink is high), and the comparator
output is unknown for 150 ns after each change, so a decision on an
unsettled sample shows as an unknown code. Besides every code as a target,
32 searches with offsets drawn within 0.45 step of the target from a fixed
seed must end on the target, and 12 with offsets of 0.55 to 1.45 steps must
end on the neighbouring code. End codes within half a step (0.45 step) must
be kept, and end codes 0.55 step out must end with range_err and the
previous code, with half_sink high for exactly the four clocks of a 1111
check. Further cases cover a search with the reference off, a fall of
test_en during the end-code check, a start edge during a search and during
the check (ignored), a load that lowers done, and a comparator forced to
the wrong level from just after each sampling edge to just after each
deciding edge, which the two-flop synchroniser must ignore. A test applies a
deliberate patch that decides on the raw cmp to a copy of the RTL and
requires that last case to fail. The case bench holds 98 cases. A separate
reset bench holds every input
unknown or toggling before and during reset, and counts unknown bits of
code, done, range_err and half_sink at every rising edge for 200 clocks after rst_n
rises, over five reset sequences. ``benches/logic.py`` runs both and
reports logic.failures and logic.unknown_outputs. A fall of test_en less
than about two clocks before the last decision lets the search finish with
done, because test_en passes through the two-flop synchroniser first.

4.10 Trim logic through the stock flow
--------------------------------------

``trim_sar`` is taken from RTL to a routed GDS by ``flow/flow.sh`` in the
kit's stock OpenROAD-flow-scripts, with synthesis by Yosys's built-in slang
frontend. The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners in one session, with a 5% early and late derate in the SDC.
Timing is repaired once the clock tree is built, with the SDC read again on
the propagated clock and 0.1 ns of hold margin. The block has 26 registers
in a 100 um core, and the clock tree is held to a fanout of 8. Fill cells
are placed ahead of detailed routing, and decap cells are not used.

The SDC times the block against the tester clock of 10 MHz. The tester must
change its inputs 5 to 30 ns after a rising edge of clk and strobe the
outputs at least 30 ns ahead of the next one. cmp has no phase to clk and
enters a synchroniser, so only its wire is bounded (10 ns from the port, no
hold check). It also carries an input delay of 0 ns on clk, which only
makes its first flop a timed endpoint, so that no endpoint is left
unconstrained. The clock tree is built without dummy loads, because the
flow's dummy-load cells had outputs with no net and were reported as
unannotated drivers.

The flow bench times the routed design again in OpenSTA, one corner a
session with that corner's Liberty alone, on parasitics that OpenRCX
extracts from the routed layout. The platform's rules hold one typical RC
corner, which is scaled up by 11% at slow and down by 11% at fast. The
violations are those left by the detailed router, the errors of the kit's
KLayout DRC deck (main and full rule sets and antenna rules, density aside)
on the final GDS, the unconstrained endpoints and the warnings of
``check_setup`` at either corner. No LVS of the routed block is run, because the
flow's ``make lvs`` fails as installed.

4.11 Stale loads in the mirror's own bench
------------------------------------------

``dac_unit.sp``, the bench of the drawn mirror's own configuration, still
loaded vb1, vb2 and vb4 with the first build's M1, M2 and M4 (70/0.13 um in
35 fingers, 80/0.2 um and 24/0.13 um) after the cell was redesigned. The
gates draw no DC current, so the DAC unit current it reads did not move
(2.142 uA at tt before and after), but the loads did not match the cell.
They are now the present devices. The slip was seen in a reading of the
change, and ``signoff run signoff/bias_mirror.toml`` was run again after it.

4.12 Extraction refused while the leaf names its own view
---------------------------------------------------------

Once ``signoff/gain_cell.toml`` named the project's realistic netlist as
its extraction, ``signoff extract`` checked that file before writing a new
one, so ``make extract`` could not rebuild a missing or stale view. The
entry now comes from a variable, and the Makefile empties it for the first
extraction (``-D view=``). The failure was seen in ``make extract`` after
the first redraw of the gain cell.

4.13 Model bench after the RF-device check moved
------------------------------------------------

When the RF-device check moved into ``benchkit``, where it reads the netlist
from its path, ``model`` still passed the netlist's text, and the bench
stopped with "file name too long" before any simulation. It now passes the
path. The slip was seen in the first ``model`` run on the new cell (scratch
configuration, tt).

4.14 Optimistic view of a cell without its parameter
----------------------------------------------------

``alterparam gain_cell rf_pre_layout=0`` crashed ngspice (exit code -11)
when the cell netlist had no such parameter, in a scratch netlist made
before ``layout/gate_feed.py`` existed. ``sparam`` runs the optimistic view
only on an extracted cell, and ``make extract`` always writes the parameter,
so the crash cannot occur in the benches. The bench reports it as a failed
ngspice run if it does. The crash was seen in ``sparam`` at tt on that
scratch netlist.


5. Drawn leaves
===============

5.1 Plate orientation of CC and CB
----------------------------------

The first drawn cell put the bottom plates of CC and CB on the M2 gate and
on the booster gate, because LVS takes a MIM's first pin as its top plate
and the schematic listed n1b and xa first. The pins are now swapped in the
schematic, so the bottom plates sit on n1b and xa, the low-impedance side.
The mismatch was seen in ``signoff run signoff/gain_cell.toml``.

5.2 Extracted Gm above the schematic
------------------------------------

The drawn cell's Gm at 10.6 GHz is 96.1 mS at tt against 76.1 mS on the
schematic (``gain_cell_gm``, with its Lm of 1.62 nH), and with the first
outside inductors its S21 rose by 1.3 to 3.7 dB toward 10.6 GHz in the
whole circuit (``sparam``, extracted leaves). The schematic carries the kit's pre_layout=1
estimate, which adds more gate capacitance than the drawn cell's wiring
(286 fF in all, most of it between the drain and source stripes of M2 and
M3), so the interstage resonance moved up to about 10.5 GHz on the
extracted cell. Lm, Ln and the line sections, which lie outside the core,
were searched again on the extracted cell (Lm 1.62 to 1.15 nH, Ln 0.31 to
0.21 nH, 0.77 and 0.72 nH line sections with 96 and 105 fF pads). The
extracted core then holds 0.66 to 1.26 dB of flatness at the five corners
(``signoff run``). On the schematic, whose estimate is the pessimistic one,
the flatness is 1.50 dB at slow and 1.77 dB at slow_hot and the average
S21 10.20 dB at slow_hot (``sparam --schematic``). A search for external
values that held both views within 1.2 dB found none: the extracted cell
peaks at fast_cold where the schematic droops at slow_hot. The signed-off
S21 rows use the extracted core. Its extraction holds capacitance only, so
the resistance of the gate straps is not in it; every finger is contacted
at both ends to keep that resistance low.

5.3 CPU time of the extracted leaves
------------------------------------

With Magic's extraction in the whole circuit, every finger became its own
device (488 in the mirror against 38 in its schematic), and ``trim`` took
227 s of CPU at tt against 14.5 s on the schematic. ``make extract`` now
merges the parallel fingers of each transistor into one device with m,
with the same junction areas and perimeters in total and the drain on the
side of the schematic device (``layout/merge_fingers.py``). The cell Gm of
the merged and unmerged netlists agree within 0.02% at tt, and the mirror
drops to 39 devices. Merging into m keeps the single-finger gate resistance
of the RF model, which merging into ng would not (section 1.9).

The kit draws one length and width deviation for a device whatever its m,
so a fully merged M2 and M3 carried the mismatch of a single finger, and the
20-sample trim row at tt ended at 5.95% (3 samples outside). With each
finger kept apart the row ended at 4.62%, but ``sparam`` and ``testmode``
ran for over 10 minutes at one corner. M2 and M3 are now merged into four
devices each, whose draws average, and the row ends at 4.71% with ``trim``
at 20 to 30 s of CPU. This still overstates their mismatch, by a factor of
two for M2 and three for M3.

5.4 Planted DAC fault after the mirror was drawn
------------------------------------------------

The DAC leg fault patched only the schematic, and once the benches
simulated the extracted mirror the patch no longer reached them. It now
patches the schematic and the layout script alike and rebuilds both.

With the new window and the end-code check the fault as it stood (the
bit-3 leg drawn with 4 units in place of 8) was no longer caught by the
trim row: slow_hot ended on 1111 within 2.5%, which the check accepts, and
no corner failed (``signoff run``, faults). A leg of 4 units in place of 8
is a slip that the window now absorbs, so the fault now draws the bit-3 leg
with the 2 units of the bit-1 leg, as if copied from it. The search then
cannot reach slow or slow_hot, ends with range_err and the reset code, and
the trim row fails there by 11.4 and 14.8%.

5.5 Redrawn mirror
------------------

The PMOS copies share gate and source, so they are drawn as rows of fingers
whose drain stripes are dealt to the copies in pairs mirrored through the
array centre. Odd finger counts need single fingers, which only a break in
the diffusion gives. A break whose gates were all dummies shorted the gate
bar to vdd in the first try (LVS lost the dac net), so the centre row now
breaks only where a single finger of MPD or MO2 stands. Widening MTH and
MTHP to four fingers left the router no room for the src_off vertical in
the crowded switch row, and both now stand at the ends of their rows. Both
failures were seen in ``signoff extract signoff/bias_mirror.toml`` and in
Magic's log, and ``signoff run signoff/bias_mirror.toml`` ends SIGNOFF
PASS after the fixes.

5.6 Extracted view of the RF devices
------------------------------------

The extracted M1, M2 and M3 were first simulated with pre_layout=0, which
the kit meant for an extractor that adds the contact-to-gate and overlap
capacitance back. Magic's capacitance rules hold neither, so those gates
were 15 to 31 fF light, and as copies with m the devices also lacked the
resistance of their shared gate bars. With pre_layout=1 and a 1 ohm feed
the old cell and its outside parts read 9.64 dB of average S21 and 1.91 dB
of flatness at slow_hot and 1.52 dB of flatness at slow (``sparam``,
scratch runs), against 11.65, 0.97 and 0.72 dB in the view signed off
before.

``make extract`` now writes the realistic view (``layout/gate_feed.py``).
Each RF device keeps pre_layout=1 through the subcircuit parameter
rf_pre_layout, and each RF gate net is split by a resistor that carries the
drawn feed's resistance. The layout script computes that resistance from
what it draws (section 5.7) and writes it beside the GDS. Every bench runs
this view and fails when an extracted RF device lacks rfmode=1 or
pre_layout=1 or is reached without its feed: the command benches through
their start-up check and the plain decks through a check of their own
netlist, after which they print no figure. ``sparam`` also sets
rf_pre_layout=0 in its own ngspice run and prints the average S21 and
flatness of that optimistic view, which gate nothing.


5.7 Gain cell redrawn for its currents
--------------------------------------

The first drawn cell carried about 11 mA on a vss bus of 0.32 um Metal1 and
Metal2 and 0.8 um Metal3 with one pin at one end, and 5 mA in 1 um Metal3
bars on M3. It was redrawn for the design currents (worst corner, 20% above
typical: M1 6.3 mA, the stack 6.0 mA, M4 0.9 mA). The process
specification gives its current-density limits at 105 C for 11 years and
none at 125 C, so the cell is drawn to half of them (Black's law with n = 2
and Ea = 0.9 eV halves the current for the same life from 105 to 125 C):
Metal1 0.5 mA/um, Metal2 to Metal5 1.0 mA/um, TopMetal1 7.5 mA/um, a
contact 0.15 mA, Via1 to Via4 0.2 mA and TopVia1 0.7 mA.

vss runs on TopMetal1 along the bottom edge and vdd on TopMetal1 up the
left edge, each labelled at both ends of its run. The transistors stand on
the vss bus, and M3 is turned over at the right edge so that d, xb and xa
leave on that edge beside the line and Ln pins. Every RF gate bar is fed
from both ends, and a p+ ring on Metal1 surrounds the cell as its only
substrate tap. The cell is 88.5 x 56.3 um, DRC clean and matching in LVS,
and the planted M2 fault is still caught.

Each DC wire at its most loaded section is given in the following table.
Where a wire runs on several layers joined by vias, the lowest layer takes
most of the current where it enters, so the stripes, strips and buses were
computed with a resistive model of each wire along its length, with typical
and with maximum sheet and via resistances, and the worse case is given
(scratch script on the drawn GDS, width in um, current in mA, density and
limit in mA/um).

.. list-table::
   :header-rows: 1
   :widths: 34 22 10 10 12 12

   * - Wire
     - Layers
     - Width
     - Current
     - Density
     - Limit
   * - M1 stripe (n1, vss), far end
     - Metal1
     - 0.30
     - 0.11
     - 0.37
     - 0.50
   * - M2 stripe (xa, vss), far end
     - Metal1
     - 0.30
     - 0.14
     - 0.45
     - 0.50
   * - M2 stripe, kit Metal2 where its strip begins
     - Metal2
     - 0.20
     - 0.18
     - 0.91
     - 1.00
   * - M2 strip, narrow part
     - Metal3 (Metal4 0.08 mA)
     - 0.30
     - 0.28
     - 0.93
     - 1.00
   * - M2 strip into the xa bar or the vss bus
     - Metal3 (Metal4 0.15 mA)
     - 0.78
     - 0.66
     - 0.84
     - 1.00
   * - M3 stripe (d, xb), far end
     - Metal1
     - 0.30
     - 0.13
     - 0.43
     - 0.50
   * - M3 strip into the d or xb bus
     - Metal3
     - 0.78
     - 0.30
     - 0.39
     - 1.00
   * - M4 strip into the ng3 bar or the vss bus
     - Metal3
     - 0.78
     - 0.11
     - 0.15
     - 1.00
   * - vss bus along the bottom edge, at either end
     - TopMetal1
     - 2.50
     - 13.2
     - 5.28
     - 7.50
   * - vdd bus up the left edge
     - TopMetal1
     - 2.00
     - 7.2
     - 3.60
     - 7.50
   * - n1 bars over the lower head of RL1
     - Metal3 (Metal4 0.55 mA)
     - 1.80
     - 1.51
     - 0.84
     - 1.00
   * - ng3 from the RL4 head to the M4 drains
     - Metal2
     - 1.00
     - 0.90
     - 0.90
     - 1.00
   * - d bus to the right edge, at the last drain
     - Metal3 (Metal4 1.87, Metal5 1.60 mA)
     - 3.00
     - 2.88
     - 0.96
     - 1.00
   * - xb bus to the right edge, at the last source
     - Metal3 (Metal4 1.87, Metal5 1.60 mA)
     - 3.00
     - 2.88
     - 0.96
     - 1.00
   * - xa bar over M2
     - Metal3 to Metal5
     - 3 x 3.00
     - 1.9
     - 0.21
     - 1.00
   * - xa tab from the CB bottom plate to the right edge
     - Metal5
     - 6.20
     - 6.0
     - 0.97
     - 1.00

Every cut where the current changes layer is within its limit, with at
most 0.113 mA a contact, 0.168 mA a cut of Via1 to Via4 and 0.300 mA a
TopVia1. With the cuts placed one by one, two stretches of M2's stripes
shorter than 0.41 um carry up to 0.22 mA on the kit's 0.20 um Metal2
(1.12 mA/um) and 0.15 mA on its 0.30 um Metal1. These widths lie in the
range where the specification limits the current of a line rather than its
density (0.30 and 0.18 mA at 125 C), which both meet.

The first redraw put 378 fF of wiring on the cell, 92 fF of it on xa and
89 fF on each of xb and d. With the outside parts searched again for it,
the amplifier reached only 9.8 dB of average S21 and 1.7 dB of flatness at
slow_hot, against 10.5 and 1.1 dB on the extraction of the first cell
(scratch tuning runs, section 1.11). The stripes now
carry only the layers that their current needs, the gate bars are Metal1,
and the d and xb buses are three 3.0 um layers that end at the edge. That
brought the wiring to 284 fF (xa 62.7, xb 54.0, d 53.9, ng3 19.5 and ng2
27.6 fF), mostly below the first cell's, and about 42 fF of what remains on
d and xb is the transistors' own stripe metal. The script computes the gate
feeds from what it draws, with the specification's largest sheet, contact
and via resistances: 0.98 ohm for g, 3.16 ohm for ng2 and 1.01 ohm for
ng3s.


5.8 Leaf Gm row on the realistic view
-------------------------------------

The drawn cell's own row asks for at least 60.9 mS of Gm at 10.6 GHz, 80%
of the first schematic's 76.1 mS, with Lm at 1.62 nH in its bench. It was
met only on the pre_layout=0 view (96.1 mS at tt). On the realistic view
the redrawn cell gives 58.0, 62.6, 42.7, 49.2 and 67.4 mS at tt, slow,
slow_hot, fast and fast_cold (``signoff run signoff/gain_cell.toml``), so
the row misses at tt, slow_hot and fast.
The bench now copies the present mirror (MV1 of two and MV2 of four
fingers), and its M1 carries 5.29 mA at tt against 5.24 mA in the
amplifier. The attempts are given in the following table (Gm at 10.6 GHz,
mS, realistic view).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Cell and bench
     - tt
     - slow_hot
   * - First redraw, CN1 140 fF
     - 50.8
     - 38.7
   * - First redraw, CN1 190 fF
     - 50.9
     - 38.3
   * - First redraw, M1 back at 27 fingers (1.3 mW more)
     - 54.2
     - 40.5
   * - First redraw, Lm of the bench at 1.4 nH, the best of 1.0, 1.17, 1.4
       and 1.62 nH
     - 57.1
     -
   * - Wiring cut from 378 to 284 fF, CN1 245 fF, RL1 82 ohm (the design)
     - 58.0
     - 42.7

The kit's pre_layout=1 estimate alone costs about 25 mS at slow_hot (65.2
against 38.7 mS for the cell with CN1 at 140 fF, with the drawn feeds in
both cases), and closing the gap
would take about 60% more Gm at 10.6 GHz, far beyond the power budget. The
row keeps its bound and stands in ``signoff/pending``. The amplifier rows
that the cell serves are met on the same view.


6. Behavioural model
====================

6.1 Model structure
-------------------

The model of the gain cell is fitted from Y-parameters of one extracted cell
with its own bias at the found code (``model`` bench, block run). Its Y21
is flat within 1 dB from 1 to 10 GHz while its phase falls by about 11
degrees per GHz, and its Y11 and Y22 follow the interstage resonance near
13 GHz through the Miller capacitances. The structures that were tried are
given in the following table, each at tt against the transistor amplifier
at the same code (scratch runs on the extracted cell, 0.1 to 20 GHz).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Structure
     - S21 error at 6 GHz (dB)
     - Largest S21 error in band (dB)
   * - Gm with three poles and one zero, Yin and Yout as a plain C and G
     - +0.55
     - 0.66
   * - Gm with three poles and one zero, Yin and Yout sharing the Gm poles
     - -0.16
     - 0.43
   * - Gm with three poles and two zeros, Yin and Yout sharing the Gm poles
     - -0.04
     - 0.10

The last is the model. A single series RC at the gate missed Y11 by 42% in
band, because the input conductance comes from the M1 drain swing through
Cgd and so follows the interstage. The third pole lands at 5.8 to 7.8 GHz
and the pair at 13.8 to 14.0 GHz with a Q of 2.0 to 2.4. The two zeros lie
in the right half-plane and give the cell's excess phase.

6.2 Terms dropped by the compiled model
---------------------------------------

Twice the compiled model lost a reactive term that its Verilog-A held. With
the denominator written as a chain of three ddt nodes, the last node of the
second chain stayed at zero in AC, and later ``cout*ddt(V(d, s))``, written
beside the other contributions of the drain branch, gave no current at all,
so Y22 lacked its 121 fF and the model's S22 read -8.4 dB against -13.8 dB.
The model now builds the denominator as a real pole followed by a biquad and
writes the charge of each branch inside a single ddt. A unit test compiles
the model and compares its AC Y-parameters with the fit's formula. Both were
seen in ngspice AC runs of the compiled model against that formula.

6.3 Operating point of the cubic
--------------------------------

With the third-order term written as u + a3 u^3, ngspice found no operating
point for the model amplifier, because its Newton iteration starts from 0 V,
where u = -0.8 V and the cubic turns the drive over. A compressive a3 is now
taken as vsat tanh(u / vsat) with vsat = sqrt(-1 / (3 a3)), which has the
same cubic term, is bounded and converges. The failure was seen in the first
``model`` run at tt.

6.4 Third-order term
--------------------

The cell's signal path is AC-coupled through CC, so a DC sweep of the cell
alone does not show its transfer. The bench sweeps M1's current against its
gate and M2's current against its own gate bias, and the fit takes the
input-referred third-order term of the cascade through the interstage
transimpedance that gives the cell's Gm at 6 GHz. The second-order term of
each stage enters through that cascade. The tanh is an assumption of the
model beyond the third order, so the 1 dB compression point that the model
prints carries it, and the output swing of the drain line is not modelled.
The IIP3 is taken from two tones at -30 dBm, and the bench fails unless the
products rise 3 dB per dB between -30 and -20 dBm, within 0.3 dB.

6.5 Model linearity against the transistors
-------------------------------------------

Two tones of -30 and -20 dBm at 5.95 and 6.05 GHz on the transistor
amplifier at tt (``make linearity``, extracted core) give an IIP3 of
-1.04 dBm, and one tone at 6 GHz an input 1 dB compression point of
-9.72 dBm. The model gives 1.66 and -7.13 dBm in the same run, 2.7 and
2.6 dB higher. The DC sweeps miss what acts only at 6 GHz, such as the
nonlinear gate and junction capacitances and the swing of the internal
nodes, and the model leaves out the drain swing. The IIP3 row is a stretch
row and is met by both, and the datasheet gives the transistor figures
beside the model's. The transistor run took 244 s of CPU, so it stays a
recorded run outside CI.

