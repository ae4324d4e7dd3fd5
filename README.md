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
fingers of each transistor merged (`make extract`). The other blocks are
simulated from their schematics. So the S21 rows, the trim rows and every
other transistor row below come from the extracted gain cells and mirror in
the whole circuit, with the rest on the schematic. signoff labels these rows
"on the schematic" because the configuration is of kind models, which
includes the extracted leaves as netlists. The model rows come from the
behavioural gain cell fitted in the same run. The table was printed by
`signoff run signoff/phoda.toml` in the clean-clone CI run of commit c762a4f
(section 2.4), with the detector calibration of section 2.3. The verdict
was SIGNOFF OPEN, because the trim with mismatch stays open (section 2.2).
Each S21 row uses the code found by the trim search at its own corner (7 at
tt, 11 at slow, 12 at slow_hot, 4 at fast, 3 at fast_cold).

### 2.1 Specification rows

The rows of the specification at the five corners are given in the
following table.

| Row | Limit | tt | slow | slow_hot | fast | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Average S21, 3.1 to 10.6 GHz (dB) | >= 10 | 14.04 | 14.77 | 11.65 | 12.51 | 15.52 | met |
| Flatness, 3.1 to 10.6 GHz (dB) | <= 1.5 | 0.67 | 0.72 | 0.97 | 0.85 | 1.30 | met |
| Largest S11 (dB) | <= -7 | -16.9 | -20.4 | -20.0 | -14.1 | -14.6 | met |
| Largest S22 (dB) | <= -7 | -13.8 | -12.8 | -12.9 | -14.5 | -13.9 | met |
| Least Rollett K, 0.1 to 20 GHz | > 1 | 10.7 | 9.4 | 13.5 | 13.6 | 10.1 | met |
| Largest \|Delta\|, 0.1 to 20 GHz | < 1 | 0.971 | 0.965 | 0.965 | 0.976 | 0.976 | met |
| Bias current error after trim (%) | <= 5 | 0.51 | 1.61 | 0.53 | 2.06 | 1.43 | met |
| Same, 20 mismatch samples a corner, worst (%) | <= 5 | 3.85 | 5.39 | 4.47 | 6.02 | 5.07 | open, 3 of 100 outside |
| Bias current error at the reset code (%, printed) | | 0.50 | 11.43 | 14.77 | 9.47 | 18.62 | printed |
| Same, 20 mismatch samples a corner (%, printed) | | 0.58 to 5.81 | 8.04 to 15.25 | 11.96 to 18.10 | 7.58 to 14.49 | 16.41 to 25.42 | printed |
| M1 current error after trim, against 5.6 mA (%, printed) | | 0.32 | 2.54 | 0.06 | 5.08 | 0.44 | printed |
| Same, 20 mismatch samples a corner, worst (%, printed) | | 5.99 | 6.74 | 4.94 | 11.46 | 7.11 | printed |
| Detector gain read against AC S21, 6 GHz (dB) | <= 2.5 | 0.00 | 0.33 | 0.25 | 0.36 | 0.20 | met |
| Detector rises, in / out, -25 dBm (mV, printed) | | 0.72 / 1.21 | 0.71 / 1.52 | 0.75 / 0.79 | 0.74 / 0.80 | 0.65 / 1.41 | printed |
| Power, tt, 1.2 V, 27 C (mW) | <= 43 | 41.69 | | | | | met |
| Gain at 6 GHz, whole circuit with the search (dB) | >= 10 | 13.77 | 14.45 | 11.49 | 12.24 | 15.11 | met |
| Booster loop phase margin, codes 0 and 15 (deg) | >= 45 | 180 | 180 | 180 | 180 | 180 | met |
| Reference after 10 ns and 100 us ramps (uA) | >= 25 | 49.9 | 53.1 | 47.7 | 45.9 | 52.7 | met |
| Reference ripple over the last 1 us (%) | <= 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| Model S21 at 6 GHz against transistors (dB) | <= 1 | 0.04 | 0.05 | 0.07 | 0.04 | 0.02 | met |
| Noise figure, .noise estimate (dB, stretch) | <= 5.5 | 5.46 | 5.12 | 5.80 | 6.03 | 5.39 | missed at slow_hot and fast, stretch |
| IIP3 at 6 GHz from the model (dBm, stretch) | >= -12 | 1.67 | -0.53 | 1.50 | 2.36 | 1.30 | met, stretch |
| Failed checks, SAR bench (98 cases) | 0 | 0 | | | | | met |
| Unknown outputs after reset (5 sequences) | 0 | 0 | | | | | met |
| Routing, DRC, unconstrained and check_setup violations (flow) | 0 | 0 | | | | | met |
| Worst slack at slow / fast, 5 % derate (ns) | >= 0 | 0.402 / 0.138 | | | | | met |

The project adds one row of its own, on the model amplifier's average S21
(at least 10 dB): 14.04, 14.76, 11.64, 12.51 and 15.52 dB at the five
corners. A gain cell slip carried by the fit into the model fails it.

The detector read error at tt is zero by construction, because the
calibration constant comes from that run. The smallest detector rise is
0.65 mV, so the tester's DC meter must resolve 10 uV.

The phase margin reads 180 deg because the booster loop gain stays below
unity at every frequency, so the row says nothing about damping. The
booster adds 0.11 to 0.17 dB at 10.6 GHz against its input AC-grounded
(`sparam` prints booster_gain_10g6_db). M2 keeps 111 mV above VDSsat at
slow and 132 mV at slow_hot (m2_headroom_mv).

The model's IIP3 is taken from the cells' DC transfer, and at tt it read
2.7 dB above a two-tone run on the transistors in the full build's
recorded run (section 2.3).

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
| tt | +0.66 | 1.90 | -6.0 to +5.3 | -21.9 / +24.7 |
| slow | -11.21 | 1.83 | +6.1 to +20.0 | -22.4 / +24.9 |
| slow_hot | -14.63 | 1.51 | +11.2 to +23.7 | -21.8 / +24.4 |
| fast | +9.58 | 1.92 | -13.3 to -3.7 | -21.1 / +23.8 |
| fast_cold | +18.86 | 2.39 | -20.7 to -10.5 | -21.8 / +24.7 |

The row with mismatch stays open in `signoff/pending`, with 3 of its 100
samples between 5.07 and 6.02 %. Its budget of half a step, 2.5 sigma of
the cell-to-replica mismatch and the comparison error is met only at
slow_hot, and the design notes (2.13 and 2.15) record three attempts and
what a closed budget needs. Near a code boundary a trial does not settle
within its two clock periods at -40 C (`make boundary`, section 2.4), which
stays open as well.

### 2.3 Drawn leaves

Each drawn leaf has its own configuration of kind analog, with one row on
the leaf alone. Both end with SIGNOFF PASS: zero DRC errors, an LVS match
and the row met at five corners. The mirror figures come from `signoff run
signoff/bias_mirror.toml` in the work tree of this change. The gain cell is
unchanged from the full build, whose figures are given. The gain cell's row
drives the cell alone with Lm at 1.62 nH, which puts its interstage
resonance near 10.6 GHz, where the row is most sensitive to the drawn
capacitance.

| Leaf | Size | Row, extracted | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|---|---|
| gain_cell | 113.0 x 59.3 um | Gm at 10.6 GHz (mS), >= 60.9 | 96.1 | 106.6 | 73.0 | 81.3 | 110.9 |
| bias_mirror | 156.0 x 127.1 um | DAC unit current (uA), 1.98 to 2.30 | 2.142 | 2.019 | 2.056 | 2.232 | 2.246 |

The mirror's PMOS copies (MPD, MO1, MO2 and MO4, 450 fingers of 4/1 um) are
interdigitated in one array of five rows with their centroids at its centre
and a dummy at each row end, and the diode fingers sit beside the copies
that feed them. The planted layout fault (M2 drawn with one finger fewer)
is caught by LVS.

### 2.4 Runs outside CI and CPU time

These runs are recorded here and in the design notes. All use the extracted
gain cells and mirror and were made on 2026-12-22.

| Run | Result |
|---|---|
| `make boundary`, slow | code boundaries 9/10, 10/11 and 11/12 at 4.90 to 4.92, 4.945 to 4.96 and 5.07 to 5.10 mA, against 4.840, 5.002 and 5.164 mA static (open, design notes 2.15) |
| `make crossings`, fast MOS, 85 C, 1.08 V | average S21 12.13 dB, trim 1.91 %, every row met (noise estimate 6.08 dB, stretch) |
| `make crossings`, slow MOS, fast passives | flatness 1.28 dB, trim 2.64 %, every row met |
| `make crossings`, fast MOS, slow passives | reference 34.4 uA, untrimmed 13.01 %, trim 1.86 %, every row met |
| `make calibrate`, tt | C_cal = 11.5508 dB (`benches/detector_cal.txt`, full build, code 7); the read error at tt is 0.003 dB with the present mirror |
| `make linearity`, tt (full build) | transistors: IIP3 -1.04 dBm, input P1dB -9.72 dBm; model: IIP3 1.66 dBm, P1dB -7.13 dBm |

The drift of a part trimmed once at typical (`make drift`, code 7
held) is given in the following table.

| Corner | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|
| Worst cell current error (%) | +0.74 | -11.2 | -14.5 | +9.7 | +18.9 |
| Average S21 (dB) | 14.04 | 13.78 | 10.54 | 13.54 | 16.98 |
| Flatness (dB) | 0.67 | 0.84 | 1.13 | 1.01 | 1.53 |

Every bench prints the CPU time of its simulators as cpu_s, which gates
nothing. The CPU time of each bench at each corner in the clean-clone CI
run is given in the following table (seconds, the range over the 20
samples where a row samples).

| Bench | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|
| `flow` | 158 |  |  |  |  |
| `model` | 39 | 33 | 35 | 31 | 32 |
| `power` | 29 |  |  |  |  |
| `rgc_loop` | 12 | 13 | 13 | 13 | 15 |
| `sparam` | 39 | 34 | 33 | 31 | 33 |
| `startup` | 3 | 4 | 4 | 3 | 3 |
| `testmode` | 144 | 159 | 144 | 158 | 149 |
| `trim` | 39 / 31 to 47 (20) | 39 / 32 to 47 (20) | 34 / 27 to 42 (20) | 37 / 34 to 52 (20) | 38 / 31 to 48 (20) |

The trim cell gives the run at the corner, then the range over its 20
mismatch samples. The `logic` bench runs Icarus and prints no cpu_s. The
benches above took 5301 s of CPU in all (88 minutes), and no bench came
near 5 minutes at any corner. The planted faults took 142 s of wall time
on top.

The clean-clone run of `.ci/run` (commit c762a4f, empty HOME, CI=true) on this
machine with 8 cores took 15 min 43 s of wall time, including the package
step, the build, the layout, the 380 unit tests and the three sign-off runs.
The drawn leaves ended SIGNOFF PASS and phoda SIGNOFF OPEN, with the four
planted faults caught, and its figures equal those of the work tree. An
earlier clean-clone run of the same design (commit 67c0375) took 14 min
51 s and gave the same figures.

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
| `layout/` | Magic Tcl scripts of the drawn leaves, the EXTBlock step and the finger merge |
| `rtl/` | trim_sar (SystemVerilog) and its co-simulation wrapper |
| `flow/` | the script, configuration, SDC and hooks that take trim_sar through the stock OpenROAD flow |
| `benches/` | ngspice decks and command benches, the tester environment, detector calibration |
| `phoda/` | measurement code (numpy, scikit-rf): S-parameters, noise, loop gain, tones, RF-mode check, model fit, linearity, flow reports, Touchstone files |
| `signoff/` | configurations (the whole circuit and each drawn leaf), the locked limits, open items |
| `tests/` | unit tests, logic benches, planted faults |
| `doc/` | datasheet, design review, design notes, plots (matplotlib) and layout figures with their scripts |
