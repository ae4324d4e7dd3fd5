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
the gc3 end.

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

All figures below come from the schematic: no block is drawn yet, so no
figure is from an extracted layout or from a model. They were printed by
`signoff run signoff/phoda.toml` on 2026-12-21 in the work tree of commit
71de753 plus the bench clean-up of the next commit, which leaves every
circuit unchanged. The verdict was SIGNOFF OPEN, with every failure on the
list of open items. The whole run took 9 min 29 s of wall time on 8 cores.
Each S21 row uses the code found by the trim search at its own corner
(8 at tt, 14 at slow, 6 at fast).

### 2.1 Specification rows

The rows of the specification are given in the following table.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Average S21, 3.1 to 10.6 GHz | >= 10 dB | 10.69 | 10.16 | 9.80 | missed at fast, open |
| Flatness, 3.1 to 10.6 GHz | <= 1.5 dB | 3.97 | 4.71 | 3.60 | missed, open |
| Largest S11 | <= -7 dB | -16.7 | -15.7 | -17.5 | met |
| Largest S22 | <= -7 dB | -15.1 | -14.3 | -16.8 | met |
| Least Rollett K, 0.1 to 20 GHz | > 1 | 35.9 | 44.1 | 36.6 | met |
| Largest \|Delta\|, 0.1 to 20 GHz | < 1 | 0.972 | 0.966 | 0.977 | met |
| Bias current error after trim | <= 5 % | 0.10 | 1.49 | 1.19 | met |
| Same, 20 mismatch samples at tt | <= 5 % | 3.57 worst | | | met |
| Bias current error at reset code (printed) | | 2.70 | 13.86 | 3.93 | printed |
| Same, 20 mismatch samples at tt (printed) | | 0.85 to 6.53 | | | printed |
| Detector gain read against AC S21, 6 GHz | <= 2.5 dB | 0.00 | 0.25 | 0.33 | met |
| Power, tt, 1.2 V, 27 C | <= 43 mW | 37.6 | | | met |
| Gain at 6 GHz, whole circuit with the search | >= 10 dB | 11.41 | 10.89 | 10.52 | met |
| Booster loop phase margin, codes 0 and 15 | >= 45 deg | 180 | 180 | 180 | met |
| Reference after 10 ns and 100 us ramps | >= 25 uA | 49.9 | 53.1 | 45.9 | met |
| Reference ripple over the last 1 us | <= 1 % | 0.00 | 0.00 | 0.00 | met |
| Model S21 at 6 GHz against transistors | <= 1 dB | | | | not built, open |
| Noise figure, .noise estimate (stretch) | <= 5.5 dB | 7.92 | 8.25 | 8.02 | missed, stretch |
| IIP3 at 6 GHz from the model (stretch) | >= -12 dBm | | | | not built |
| Failed checks, SAR bench | 0 | 0 | | | met |
| Unknown outputs after reset | 0 | 0 | | | met |
| Routing violations, slack (flow) | 0, >= 0 ns | | | | not built, open |

The phase margin reads 180 deg because the booster loop gain stays below
unity (at most -6.1 dB, at slow), so the row says nothing about damping
(design notes, section 1.4). The detector read error at tt is zero by
construction, because the calibration constant (10.632 dB in
`benches/detector_cal.txt`) comes from that run.

### 2.2 Open items

The rows and parts that are not met or not built stand in `signoff/pending`
with their reasons. In short: average S21 at fast and flatness at every
corner are missed; the Verilog-A model, the layout of the core with its
kind-analog configuration, the OpenROAD flow of the trim logic, the layout
and model faults and the datasheet are not built yet.

### 2.3 Runs outside CI

`make crossings` runs the shortest bench of each block at crossings of the
ranges that the corners leave out, and `make boundary` runs the trim search
with the tester reference on either side of a code boundary. Their results
are recorded here and in the design notes.

| Run | Result (schematic) |
|---|---|
| `make boundary`, tt | code 8 at 5.090 mA, code 9 at 5.095 mA |
| `make crossings`, fast MOS, 85 C, 1.08 V | average S21 8.16 dB, 9.06 dB at 6 GHz, trim 0.25 % (open) |
| `make crossings`, slow MOS, fast passives | average S21 10.22 dB, trim 2.70 % |
| `make crossings`, fast MOS, slow passives | reference 34.5 uA, trim ends with range_err, 17.7 % (open) |

### 2.4 CPU time

The longest bench is `testmode`: a transient through the search and a
6 GHz tone with four mux reads takes 146 to 474 s of ngspice CPU at one
corner on this machine, over the 240 s that was planned, because the tone
needs about 57 steps a period for 340 ns. The other benches take 5 to 20 s
a corner.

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
best figure of each. `make crossings` and `make boundary` run the recorded
runs outside CI (section 2.3), and `make calibrate` renews the detector
calibration at typical.

After power-up the host holds rst_n low until vdd is in range, then restores
the stored trim by driving trim_in and holding trim_load high for at least
two rising edges of clk. The load is synchronous, so the host must drive clk
(10 MHz at most) for it. In test mode the host must wait 1 us after test_en
rises before start, so that the half-step source settles.

## 4. Files

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: gain_cell, bias_ref, bias_mirror, env_det, comparator, amux |
| `spice/` | da_core, phoda, the Q = 10 inductor models, the trim logic in ngspice (d_cosim) |
| `rtl/` | trim_sar (SystemVerilog) and its co-simulation wrapper |
| `benches/` | ngspice decks and command benches, the tester environment, detector calibration |
| `phoda/` | measurement code (numpy, scikit-rf): S-parameters, noise, loop gain, tones |
| `signoff/` | configuration, the locked limits, open items |
| `tests/` | unit tests, logic cases, planted faults |
| `doc/` | design review, design notes |
