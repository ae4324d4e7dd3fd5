# PHODA

PHODA is the wideband gain block of a 3.1 to 10.6 GHz UWB radio: a
three-stage distributed amplifier on IHP SG13G2 (sg13_lv MOS, rsil, rppd,
cap_cmim) for a 1.08 to 1.32 V supply and -40 to 85 C. Each gain cell is an
inductively coupled common-source stage (M1, with series peaking Lm) driving
a regulated cascode (M2, M3, peaking inductor Ln at the regulated node) whose
booster M4 senses the regulated node through a cap_cmim and is biased by
rppd. A 4-bit bias trim and a test mode let a production tester trim the
part against a reference current and read its gain with one CW tone and DC
reads.

## 1. Block diagram

The forward waves of both lines run from gc1 to gc3. The drain line is fed
through a 5 nH choke and terminated at the gc1 end, and rf_out is taken at
the gc3 end. Between M1 and M2 each cell has a pi interstage: the M1 drain
with RL1 and CN1, Lm outside the core, and the M2 gate.

```
 rf_in --||--+--Lg/2--+--Lg--+--Lg--+--Lg/2--[50]--||-- vss      vb1 fed here
             |        |      |      |
          det_in     gc1    gc2    gc3        gain cell gcK:
                      |      |      |           M1 -Lm- ||Cc - M2 -xa- Ln -xb- M3
 vss --||--[50]--+--Ld/2--+--Ld--+--Ld--+--Ld/2--||-- rf_out     M4 senses xa via ||Cb,
                 |                              |                drives the M3 gate
               choke -- vdd                  det_out

 replica cell (4th copy, own Ln) -> iref pin <- tester reference, +- half step
 comparator(iref, vcm) -> trim_sar -> code[3:0] -> bias DAC -> vb1, vb2, vb4
 test mux (sel): det_out, det_in, vb2, xa of gc2 -> amux_out
```

## 2. Results

The datasheet, `doc/datasheet.rst`, describes the IP for its users: ports,
operation, the tester procedure, the results at five corners, the
behavioural model and its Touchstone files, the drift of a part trimmed
once and the open items. This section gives the sign-off figures.

The gain cell and the bias mirror are drawn (`layout/`), and every bench of
the whole circuit simulates them from their extraction, with the parallel
fingers of each transistor merged (`make extract`). The extracted M1, M2
and M3 keep the kit's pre_layout=1 estimate, which Magic's capacitance
rules do not replace, and each of their gates is reached through the
resistance of its drawn feed (0.98, 3.16 and 1.01 ohm), which the layout
script computes from the drawn geometry. This is the realistic view, and
every bench fails on an extracted RF device without it. The other blocks
are simulated from their schematics. So the S21 rows, the trim rows and
every other transistor row below come from the extracted gain cells and
mirror in the whole circuit, with the rest on the schematic. signoff labels
these rows "on the schematic" because the configuration is of kind models,
which includes the extracted leaves as netlists. The model rows come from
the behavioural gain cell fitted in the same run. The table was printed by
`signoff run signoff/phoda.toml` in the clean-clone CI run of commit
d843d84 (section 2.4), with the detector calibration renewed for this cell
(section 2.4). A clean-clone run of 0bca073, the same design, gave equal
figures. The verdict was SIGNOFF OPEN, because the trim with mismatch
stays open (section 2.2). Each S21 row uses the code found by the trim
search at its own corner (7 at tt, 11 at slow, 12 at slow_hot, 4 at fast,
3 at fast_cold).

### 2.1 Specification rows

The rows of the specification at the five corners are given in the
following table.

| Row | Limit | tt | slow | slow_hot | fast | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Average S21, 3.1 to 10.6 GHz (dB) | >= 10 | 13.04 | 14.10 | 10.31 | 11.23 | 14.80 | met |
| Flatness, 3.1 to 10.6 GHz (dB) | <= 1.5 | 0.66 | 0.85 | 1.26 | 0.92 | 1.20 | met |
| Largest S11 (dB) | <= -7 | -12.1 | -13.9 | -13.6 | -10.6 | -11.0 | met |
| Largest S22 (dB) | <= -7 | -13.2 | -11.8 | -12.3 | -14.7 | -13.3 | met |
| Least Rollett K, 0.1 to 20 GHz | > 1 | 8.4 | 6.9 | 12.0 | 11.1 | 7.1 | met |
| Largest \|Delta\|, 0.1 to 20 GHz | < 1 | 0.971 | 0.965 | 0.965 | 0.976 | 0.976 | met |
| Bias current error after trim (%) | <= 5 | 0.19 | 1.36 | 0.34 | 2.36 | 1.40 | met |
| Same, 20 mismatch samples a corner, worst (%) | <= 5 | 4.75 | 6.00 | 4.34 | 5.11 | 6.53 | open, 3 of 100 outside |
| Bias current error at the reset code (%, printed) | | 0.18 | 11.58 | 15.30 | 9.08 | 18.55 | printed |
| Same, 20 mismatch samples a corner (%, printed) | | 0.57 to 5.43 | 8.48 to 16.37 | 12.66 to 18.81 | 7.46 to 14.54 | 16.21 to 25.00 | printed |
| M1 current error after trim, against 5.2 mA (%, printed) | | 0.09 | 2.09 | 0.51 | 5.45 | 0.06 | printed |
| Detector gain read against AC S21, 6 GHz (dB) | <= 2.5 | 0.00 | 0.26 | 0.21 | 0.30 | 0.15 | met |
| Detector rises, in / out, -25 dBm (mV, printed) | | 0.89 / 0.93 | 0.89 / 1.20 | 0.93 / 0.57 | 0.90 / 0.61 | 0.79 / 1.15 | printed |
| Power, tt, 1.2 V, 27 C (mW) | <= 43 | 41.68 | | | | | met |
| Gain at 6 GHz, whole circuit with the search (dB) | >= 10 | 12.65 | 13.44 | 10.06 | 11.04 | 14.22 | met |
| Booster loop phase margin, codes 0 and 15 (deg) | >= 45 | 180 | 180 | 180 | 180 | 180 | met |
| Reference after 10 ns and 100 us ramps (uA) | >= 25 | 49.9 | 53.1 | 47.7 | 45.9 | 52.7 | met |
| Reference ripple over the last 1 us (%) | <= 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| Model S21 at 6 GHz against transistors (dB) | <= 1 | 0.46 | 0.51 | 0.46 | 0.40 | 0.42 | met |
| Noise figure, .noise estimate, source noise at the corner's temperature (dB, stretch) | <= 5.5 | 5.68 | 5.38 | 6.35 | 6.20 | 5.52 | missed at four corners, stretch |
| IIP3 at 6 GHz from the model (dBm, stretch) | >= -12 | 1.68 | -0.27 | 1.65 | 2.23 | 1.12 | met, stretch |
| Failed checks, SAR bench (98 cases) | 0 | 0 | | | | | met |
| Unknown outputs after reset (5 sequences) | 0 | 0 | | | | | met |
| Routing, DRC, unconstrained and check_setup violations (flow) | 0 | 0 | | | | | met |
| Worst slack at slow / fast, 5 % derate (ns) | >= 0 | 0.402 / 0.138 | | | | | met |

The noise estimate takes the source's noise at the corner's temperature,
not at the standard 290 K, so it reads low at 85 C and high at -40 C
against the noise figure as the IEEE defines it.

The project adds rows of its own, given in the following table. A gain
cell slip carried by the fit into the model fails the first.

| Row | Limit | tt | slow | slow_hot | fast | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Model amplifier, average S21 (dB) | >= 10 | 12.90 | 13.92 | 10.16 | 11.13 | 14.68 | met |
| Booster share of S21 at 10.6 GHz (dB) | >= 1.0 | 1.55 | 1.89 | 1.55 | 1.17 | 1.31 | met |
| M2 margin above VDSsat (mV) | >= 100 | | 107 | 119 | | | met |

The booster share is S21 at 10.6 GHz with the booster working against S21
with M4's gate held at its DC level and AC-grounded. The booster's loop
gain peaks at -10.7 to -12.3 dB and never crosses unity, and `rgc_loop`
prints that no crossing exists, so its phase margin reads 180 deg and says
nothing about damping. The booster is 16 fingers of M4 at 0.70 mA with an
rsil load, whose value is highest at fast, where the booster is weakest.

The average S21 and flatness of the optimistic view, with pre_layout=0 on
the extracted RF devices, are printed beside the realistic ones in the
same `sparam` run and gate nothing. They are given in the following table
(dB).

| View | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|
| Realistic, average / flatness | 13.04 / 0.66 | 14.10 / 0.85 | 10.31 / 1.26 | 11.23 / 0.92 | 14.80 / 1.20 |
| Optimistic, average / flatness | 15.21 / 2.59 | 16.08 / 2.93 | 12.62 / 1.65 | 13.53 / 2.31 | 16.82 / 3.50 |

The outside inductors, pads, CN1 and RL1 are chosen on the realistic view,
so the optimistic one peaks in band. The build before this one was signed
off on the optimistic view alone, and on the realistic view its cell read
9.64 dB and 1.91 dB at slow_hot (design notes 5.6).

The detector read error at tt is zero by construction, because the
calibration constant comes from that corner. The smallest detector rise is
0.57 mV, so the tester's DC meter must resolve 10 uV.

### 2.2 Trim

The DAC gives I_u (18 + code), and the window is sized from the measured
mean and sigma of the untrimmed current at each corner (design notes 2.9
and 2.10). The gate-bias diodes are made of separate fingers of the devices
that they copy, four for vb2 and two for vb1. A search that decides 0000 or
1111 makes one more comparison there, with the half step reversed at 1111,
so no search of the 100 mismatch samples ends with range_err. The reach
figures of the same run are given in the following table (mean of the 20
samples, extracted core).

| Corner | Untrimmed mean at 0111 (%) | Sigma (%) | Correction needed, +- 3 sigma (%) | Reach of 0001 / 1110 (%) |
|---|---|---|---|---|
| tt | +0.49 | 1.93 | -6.2 to +5.2 | -21.8 / +24.5 |
| slow | -11.22 | 1.84 | +5.7 to +19.7 | -22.3 / +24.7 |
| slow_hot | -15.04 | 1.52 | +11.4 to +24.0 | -21.6 / +24.1 |
| fast | +9.36 | 1.97 | -13.4 to -3.6 | -21.0 / +23.6 |
| fast_cold | +18.98 | 2.42 | -21.0 to -10.8 | -21.8 / +24.6 |

The booster's drop takes M2 closer to its knee at slow_hot (119 mV of
margin against 132 mV in the build before), so the untrimmed current there
sits 0.4 points lower and the window keeps only 0.1 point beyond three
sigma on its high side. The row with mismatch stays open in
`signoff/pending`, with 3 of its 100 samples between 5.11 and 6.53 %. Its
budget of half a step, 2.5 sigma of the cell-to-replica mismatch and the
comparison error is met only at slow_hot, and the design notes (2.13 and
2.15) record three attempts and what a closed budget needs. Near a code
boundary a trial does not settle within its two clock periods at -40 C
(`make boundary`, build before this one), which stays open as well.

### 2.3 Drawn leaves

Each drawn leaf has its own configuration of kind analog, with one row on
the leaf alone. The figures come from the same clean-clone CI run. The
mirror ends SIGNOFF PASS: zero DRC errors, an LVS match and its row met at
five corners. The gain cell passes DRC and LVS and catches its planted
fault (M2 drawn with one finger fewer), but its own row is judged on the
realistic view and misses at three corners, so it ends SIGNOFF OPEN with
the row in `signoff/pending` (design notes 5.8).

| Leaf | Size | Row, extracted | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|---|---|
| gain_cell | 88.5 x 56.3 um | Gm at 10.6 GHz (mS), >= 60.9 | 58.0 | 62.6 | 42.7 | 49.2 | 67.4 |
| bias_mirror | 156.0 x 127.1 um | DAC unit current (uA), 1.98 to 2.30 | 2.142 | 2.019 | 2.056 | 2.232 | 2.246 |

The gain cell was redrawn for its currents. Every DC wire is within the
kit's current-density limits at 125 C, vss and vdd run on TopMetal1 along
the cell edge with pins at both ends, M3 is strapped, every RF gate bar is
fed from both ends, the pins sit on the cell edge and a substrate ring
surrounds the cell. The design notes (5.7) give each wire's width, current
and density. The mirror's PMOS copies (MPD, MO1, MO2 and MO4, 450 fingers
of 4/1 um) are interdigitated in one array of five rows with their
centroids at its centre and a dummy at each row end, and the diode fingers
sit beside the copies that feed them.

### 2.4 Runs outside CI and CPU time

These runs are recorded here and in the design notes. All use the extracted
gain cells and mirror, with the realistic view of the gain cell, and were
made on 2026-12-22 in the work tree of commit 0bca073 (the design of
d843d84), except `make boundary`, which was run on the build before this
one and not again.

| Run | Result |
|---|---|
| `make crossings`, fast MOS, 85 C, 1.08 V | average S21 11.10 dB, booster 1.21 dB, trim 1.04 %, every row met (noise estimate 6.22 dB with the source's noise at 85 C, stretch, missed) |
| `make crossings`, slow MOS, fast passives | flatness 1.19 dB, M2 margin 120 mV, trim 2.68 %, every row met (noise estimate 5.84 dB with the source's noise at -40 C, stretch, missed) |
| `make crossings`, fast MOS, slow passives | flatness 1.29 dB, reference 34.4 uA, untrimmed 13.42 %, trim 1.30 %, every row met (noise estimate 5.76 dB with the source's noise at 85 C, stretch, missed) |
| `make calibrate`, tt | C_cal = 12.4716 dB (`benches/detector_cal.txt`, code 7), renewed for the redrawn cell |
| `make linearity`, tt | transistors: IIP3 -2.75 dBm, input P1dB -10.88 dBm; model: IIP3 1.68 dBm, P1dB -7.08 dBm |
| `make boundary`, slow (build before) | code boundaries 9/10, 10/11 and 11/12 at 4.90 to 4.92, 4.945 to 4.96 and 5.07 to 5.10 mA, against 4.840, 5.002 and 5.164 mA static (open, design notes 2.15) |

The drift of a part trimmed once at typical (`make drift`, code 7
held) is given in the following table.

| Corner | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|
| Worst cell current error (%) | +0.42 | -11.3 | -15.1 | +9.3 | +18.8 |
| Average S21 (dB) | 13.05 | 12.99 | 9.04 | 12.37 | 16.40 |
| Flatness (dB) | 0.66 | 0.58 | 1.49 | 0.81 | 1.47 |

A part trimmed once at typical and left on that code falls to 9.04 dB of
average S21 at slow_hot on the realistic view. The specification's rows
use the code found at each corner, where slow_hot reads 10.31 dB, so a
part must be trimmed in the conditions where it runs, or carry a code
chosen for its temperature.

Every bench prints the CPU time of its simulators as cpu_s, which gates
nothing. The CPU time of each bench at each corner in the clean-clone CI
run is given in the following table (seconds, the range over the 20
samples where a row samples).

| Bench | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|
| `flow` | 128 |  |  |  |  |
| `model` | 28 | 29 | 28 | 29 | 29 |
| `power` | 26 |  |  |  |  |
| `rgc_loop` | 12 | 12 | 14 | 13 | 13 |
| `sparam` | 29 | 29 | 28 | 28 | 30 |
| `startup` | 3 | 3 | 3 | 3 | 3 |
| `testmode` | 130 | 142 | 128 | 124 | 136 |
| `trim` | 31 / 27 to 34 (20) | 30 / 28 to 33 (20) | 31 / 27 to 32 (20) | 30 / 28 to 33 (20) | 32 / 29 to 38 (20) |

The trim cell gives the run at the corner, then the range over its 20
mismatch samples. The `logic` bench runs Icarus and prints no cpu_s. The
benches above took 4312 s of CPU in all (72 minutes), and no bench came
near 5 minutes at any corner. The planted faults took 103 s of wall time
on top.

The clean-clone run of `.ci/run` (commit d843d84, empty HOME, CI=true, a
copy of shared/ beside the clone) on this machine with 8 cores took
16 min 11 s of wall time, including the package step, the build, the
layout, the 396 unit tests and the three sign-off runs. bias_mirror ended
SIGNOFF PASS, and gain_cell and phoda SIGNOFF OPEN with their open rows in
`signoff/pending`, and all five planted faults were caught. An earlier
clean-clone run of 0bca073, the same design, took 22 min 24 s and 81 CPU
minutes on the same machine, with equal figures. The `sparam` figures of
the work tree, run at five corners before that commit, equal those of both
clean clones.

## 3. Use

Two commands, from the project root, do all the set-up and work:

| Command | What it does |
|---|---|
| `make` | builds the leaf netlists (xschem) and the trim logic (Icarus), installs the Python packages, runs the whole circuit at typical (`testmode`, `sparam`, `trim`, `power`, `logic`) and prints the results table |
| `make check` | builds everything from source, runs the unit tests (pytest) and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what CI needs and calls `make check`.

The project needs the `signoff` command, which is installed on the build
machine and is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which gives the reason and the
best figure of each. `make crossings`, `make boundary`, `make drift`
and `make linearity` run the recorded runs outside CI (section 2.4), and `make calibrate` renews the detector calibration at
typical. `make touchstone` writes a Touchstone file for each corner, and
`make plots` draws the datasheet's plots. `make layout` draws the gain cell
and the bias mirror into `build/layout/`, `make extract` writes their
merged extraction into `build/extracted/`, `make model` compiles the
behavioural gain cell with OpenVAF, and `make flow` takes the trim logic
through the stock OpenROAD flow into `build/flow/`.

After power-up the host holds rst_n low until vdd is in range, then restores
the stored trim by driving trim_in and holding trim_load high for at least
two rising edges of clk. The load is synchronous, so the host must drive clk
(10 MHz at most) for it. In test mode the host must wait 1 us after test_en
rises before start, so that the half-step source settles.

## 4. Files

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: gain_cell, bias_ref, bias_mirror, env_det, comparator, amux |
| `spice/` | da_core, the lines (da_lines), phoda, the model amplifier, the Q = 10 inductor models, the trim logic in ngspice (d_cosim) |
| `model/` | the behavioural gain cell in Verilog-A for OpenVAF |
| `layout/` | Magic Tcl scripts of the drawn leaves, the EXTBlock step, the finger merge and the realistic view of the gain cell (gate feeds, pre_layout=1) |
| `rtl/` | trim_sar (SystemVerilog) and its co-simulation wrapper |
| `flow/` | the script, configuration, SDC and hooks that take trim_sar through the stock OpenROAD flow |
| `benches/` | ngspice decks and command benches, the tester environment, detector calibration |
| `phoda/` | measurement code (numpy, scikit-rf): S-parameters, noise, loop gain, tones, RF-mode check, model fit, linearity, flow reports, Touchstone files |
| `signoff/` | configurations (the whole circuit and each drawn leaf), the locked limits, open items |
| `tests/` | unit tests, logic benches, planted faults |
| `doc/` | datasheet, design review, design notes, plots (matplotlib) and layout figures with their scripts |
