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

 replica cell (4th copy, own Ln) -> iref pin <- tester reference, + half step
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
`signoff run signoff/phoda.toml` on 2026-12-22 in the work tree of commit
2832851, with the detector calibration of section 2.3. The verdict was
SIGNOFF PASS, and the run took 7 min 23 s of wall time on 8 cores. Each S21
row uses the code found by the trim search at its own corner (7 at tt, 12
at slow, 14 at slow_hot, 4 at fast, 1 at fast_cold).

### 2.1 Specification rows

The rows of the specification at the five corners are given in the
following table.

| Row | Limit | tt | slow | slow_hot | fast | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Average S21, 3.1 to 10.6 GHz (dB) | >= 10 | 13.99 | 14.68 | 11.66 | 12.73 | 15.24 | met |
| Flatness, 3.1 to 10.6 GHz (dB) | <= 1.5 | 0.66 | 0.73 | 0.97 | 0.88 | 1.26 | met |
| Largest S11 (dB) | <= -7 | -16.8 | -20.3 | -20.0 | -14.1 | -14.5 | met |
| Largest S22 (dB) | <= -7 | -13.8 | -12.8 | -12.9 | -14.5 | -13.9 | met |
| Least Rollett K, 0.1 to 20 GHz | > 1 | 10.8 | 9.5 | 13.4 | 13.1 | 10.5 | met |
| Largest \|Delta\|, 0.1 to 20 GHz | < 1 | 0.971 | 0.965 | 0.965 | 0.977 | 0.977 | met |
| Bias current error after trim (%) | <= 5 | 0.09 | 0.39 | 0.82 | 0.25 | 1.49 | met |
| Same, 20 mismatch samples at tt (%) | <= 5 | 4.71 worst | | | | | met |
| Bias current error at the reset code (%, printed) | | 0.09 | 11.87 | 15.25 | 8.86 | 17.98 | printed |
| Same, 20 mismatch samples at tt (%, printed) | | 0.97 to 7.75 | | | | | printed |
| Detector gain read against AC S21, 6 GHz (dB) | <= 2.5 | 0.00 | 0.32 | 0.25 | 0.35 | 0.21 | met |
| Detector rises, in / out, -25 dBm (mV, printed) | | 0.72 / 1.19 | 0.71 / 1.49 | 0.75 / 0.79 | 0.74 / 0.84 | 0.65 / 1.33 | printed |
| Power, tt, 1.2 V, 27 C (mW) | <= 43 | 40.13 | | | | | met |
| Gain at 6 GHz, whole circuit with the search (dB) | >= 10 | 13.72 | 14.37 | 11.51 | 12.45 | 14.84 | met |
| Booster loop phase margin, codes 0 and 15 (deg) | >= 45 | 180 | 180 | 180 | 180 | 180 | met |
| Reference after 10 ns and 100 us ramps (uA) | >= 25 | 49.9 | 53.1 | 47.7 | 45.9 | 52.7 | met |
| Reference ripple over the last 1 us (%) | <= 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| Model S21 at 6 GHz against transistors (dB) | <= 1 | 0.04 | 0.05 | 0.07 | 0.04 | 0.02 | met |
| Noise figure, .noise estimate (dB, stretch) | <= 5.5 | 5.47 | 5.13 | 5.80 | 5.99 | 5.44 | missed at slow_hot and fast, stretch |
| IIP3 at 6 GHz from the model (dBm, stretch) | >= -12 | 1.66 | -0.50 | 1.48 | 2.39 | 1.24 | met, stretch |
| Failed checks, SAR bench (86 cases) | 0 | 0 | | | | | met |
| Unknown outputs after reset (5 sequences) | 0 | 0 | | | | | met |
| Routing and DRC violations (flow) | 0 | 0 | | | | | met |
| Worst slack at slow / fast, 5 % derate (ns) | >= 0 | 0.379 / 0.129 | | | | | met |

The project adds one row of its own, on the model amplifier's average S21
(at least 10 dB): 13.98, 14.67, 11.65, 12.73 and 15.24 dB at the five
corners. A gain cell slip carried by the fit into the model fails it.

The detector read error at tt is zero by construction, because the
calibration constant comes from that run. The smallest detector rise is
0.65 mV, so the tester's DC meter must resolve 10 uV: an error of 10 uV on
each of the four reads then moves the read gain by at most about 0.25 dB.

The phase margin reads 180 deg because the booster loop gain stays below
unity at every frequency, so the row says nothing about damping. The
booster adds 0.12 to 0.17 dB at 10.6 GHz against its input AC-grounded
(`sparam` prints booster_gain_10g6_db), and design notes 1.10 give the
reason at 1.08 V. M2 keeps 113 mV above VDSsat at slow and 131 mV at
slow_hot (m2_headroom_mv).

The model's IIP3 is taken from the cells' DC transfer, and at tt it reads
2.7 dB above a two-tone run on the transistors (section 2.3).

On the schematic alone (`signoff sim signoff/phoda.toml sparam --schematic`,
five corners, 2026-12-21) the average S21 is 12.54, 13.23, 10.20, 11.28 and
13.77 dB and the flatness 0.87, 1.50, 1.77, 0.19 and 0.23 dB at tt, slow,
slow_hot, fast and fast_cold. The schematic carries the kit's estimate of
layout parasitics (pre_layout=1), which adds more gate capacitance than the
drawn cell has, so it misses the redesign's own schematic targets (10.5 dB
and 1.2 dB) at slow_hot and slow. The rows judge the extracted cells
(design notes 5.2).

### 2.2 Drawn leaves

Each drawn leaf has its own configuration of kind analog, with one row on
the leaf alone. Both end with SIGNOFF PASS (`signoff run
signoff/gain_cell.toml` and `signoff/bias_mirror.toml` in the work tree):
zero DRC errors, an LVS match and the row met at five corners. The gain
cell's row drives the cell alone with Lm at 1.62 nH, which puts its
interstage resonance near 10.6 GHz, where the row is most sensitive to the
drawn capacitance.

| Leaf | Size | Row, extracted | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|---|---|
| gain_cell | 113.0 x 59.3 um | Gm at 10.6 GHz (mS), >= 60.9 | 96.1 | 106.6 | 73.0 | 81.3 | 110.9 |
| bias_mirror | 153.5 x 99.3 um | DAC unit current (uA), 1.98 to 2.30 | 2.142 | 2.018 | 2.055 | 2.232 | 2.246 |

One extracted `cell_gm` run (the cell in `da_core` with its own bias at code
0111) gives 66.4, 62.2 and 68.6 mS at 3.1, 6 and 10.6 GHz at tt, against
64.7, 60.3 and 62.8 mS on the schematic, a shift of +0.2, +0.3 and +0.8 dB.
The planted layout fault (M2 drawn with one finger fewer) is caught by LVS.

### 2.3 Runs outside CI

These runs are recorded here and in the design notes. All use the extracted
gain cells and mirror. The calibration, boundary, crossing, mismatch and
drift runs were made on 2026-12-21 on the present circuit, and the
linearity, Touchstone and plot runs on 2026-12-22.

| Run | Result |
|---|---|
| `make calibrate`, tt | C_cal = 11.5508 dB (`benches/detector_cal.txt`), code 7 |
| `make boundary`, tt | code 7 at 5.045 mA, code 8 at 5.050 mA |
| `make crossings`, fast MOS, 85 C, 1.08 V | average S21 12.23 dB, every row met |
| `make crossings`, slow MOS, fast passives | flatness 1.27 dB, trim 3.26 %, every row met |
| `make crossings`, fast MOS, slow passives | reference 34.4 uA, untrimmed 13.47 %, every row met |
| `make trim-mismatch`, slow and slow_hot, 20 samples each | 11 of 40 samples end outside 5 %, up to 20.9 % at slow_hot (open) |
| `make linearity`, tt | transistors: IIP3 -1.04 dBm, input P1dB -9.72 dBm; model: IIP3 1.66 dBm, P1dB -7.13 dBm |
| `make touchstone`, five corners | `build/touchstone/phoda_<corner>.s2p` |
| `make plots`, five corners | `doc/sparam_corners.png`, `doc/trim_corners.png` |

The drift of a part trimmed once at typical (`make drift`, code 7 held) is
given in the following table.

| Corner | tt | slow | slow_hot | fast | fast_cold |
|---|---|---|---|---|---|
| Worst cell current error (%) | +0.18 | -11.6 | -15.0 | +9.1 | +18.2 |
| Average S21 (dB) | 13.99 | 13.73 | 10.49 | 13.49 | 16.93 |
| Flatness (dB) | 0.66 | 0.84 | 1.14 | 1.00 | 1.53 |

### 2.4 CPU time

Every bench prints the CPU time of its simulators as cpu_s, which gates
nothing. At each corner of the run above, `testmode` took 130 to 137 s,
`model` 28 to 36 s, `sparam` 24 to 34 s, `trim` 21 to 29 s, `rgc_loop` 9
to 11 s and `startup` 2 s. The `flow` bench, run once, took 149 s of CPU.
A clean-clone run of `.ci/run` (commit 4ab53a4, empty HOME, CI=true) on
this machine with 8 cores took 6 min 56 s of wall time, including the
package step, the build, the layout, the 357 unit tests and the three
sign-off runs, which all ended SIGNOFF PASS and printed the same figures as
the table above. Its longest bench run was `testmode` at fast_cold, with
136 s of ngspice CPU, and the `flow` bench took 134 s of CPU.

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
best figure of each. `make crossings`, `make boundary`, `make drift`,
`make trim-mismatch` and `make linearity` run the recorded runs outside CI
(section 2.3), and `make calibrate` renews the detector calibration at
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
