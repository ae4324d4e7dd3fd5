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

RESULTS_PLACEHOLDER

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
runs outside CI (section 2.3).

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
