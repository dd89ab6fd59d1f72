# moudet

moudet is a replica-calibrated RF amplitude detector hard macro for the test
port of a 2.4 GHz transceiver on IHP SG13G2. It runs on sg13_lv devices from
1.08 to 1.32 V and from -40 to 125 C, and reports the amplitude at `rf_in` as a
DC voltage at `out`: 0.85 V with no signal, falling to 0.65 V at 0.4 Vp.

A main detector and two matched replicas share a gate bias (`vg`) and a load
gate (`vp`). Each is an AC-coupled NMOS rectifier near threshold, with a
degenerated and bypassed source, a triode PMOS load in series with a poly
resistor, and an RC low-pass at the drain. The zero replica takes no signal,
and an NMOS-input five-transistor amplifier moves `vg` until its output sits at
0.85 V. The full-scale replica takes a 0.4 Vp reference tone, and a second
amplifier moves `vp` until its output sits at 0.65 V. The main detector then
reads through one fixed typical-corner curve at every corner. The technique
follows the two-point calibration by zero-RF and maximum-RF replicas in "A 230
uW built-in on-chip auto-calibrating RF amplitude detector in 65 nm CMOS"
(Kifle et al.), sections 4 and 5.

```
 rf_in ──50Ω──┤Cc├── main detector ─────────Rf─┬── out
 rf_ref ─50Ω──┤Cc├── full-scale replica ────Rf─┬─ ota5t (−) ◄ vref_full
                     zero replica ──────────Rf─┬─ ota5t (−) ◄ vref_zero
   vg ◄── vg_drive ◄── zero-loop ota5t            (pre-charged during hold)
   vp ◄── vp_drive ◄── full-scale ota5t           (pre-charged during hold)
   lock_detect (zero − full-scale > 0.1 V) ──► moudet_ctrl ──► ready
   test_mux (out, vg, vp) ──► test_buffer ──► test_pin (50 pF)
   bias_gen (constant gm, start-up, power-down) feeds every amplifier
```

The datasheet (`doc/datasheet.md`) gives the ports, operating conditions, electrical characteristics with the view of each figure, typical curves, controller timing, layout, the use of the model in a deck, and what was and was not run.

## 1 Results

The figures below come from the fresh-clone run of `.ci/run` (`make test`) on commit 1e4af08, started on 2026-12-26 at 17:28 with an empty HOME on this machine's 8 cores. Its cells are those of this release but for comments in `cells/vg_drive.sp`. Scratch `signoff sim` runs of the wake, sweep and loops testbenches ran beside it on the same cores, up to a load of about 20, so its wall time says little. It ended with exit code 0 after 50 min 56 s, and `time` counted 260.6 CPU-minutes of user time and 2.2 of system time (section 1.4). The macro's rows are judged with det_array drawn and extracted, and every other block on the schematic. `signoff/det_array.toml` and `signoff/moudet.toml` ended in SIGNOFF PASS: every row of the specification is met at every corner, the model agrees with the transistors, the controller's three flow rows are met, and all four planted faults were caught. `signoff/operating_point.toml` ended in SIGNOFF OPEN on the project's own crest and load margins, which stand on `signoff/pending` with their figures and reasons, as do the late-tone behaviour of `ready` and the zero loop's gain margin (design review R3-8 and R3-9), the stretch readback goal at ff_hot, the full-scale anchor's mismatch margin and the CPU budget. A fresh-clone run of commit 8fea878, whose netlists are those of 1e4af08, started at 19:55 with no other simulation running and ended with exit code 0 after 51 min 16 s, with 272.8 CPU-minutes of user time; its `values.csv` of `signoff/moudet.toml` and `signoff/operating_point.toml` equals that of 1e4af08 line for line. The fresh-clone run of commit 43d80fa, which gave the vg driver's pre-charge switch a long PMOS, failed: the loops testbench at ff, 1.32 V, -40 C gave no figure, and 8fea878 put the switch of 1e4af08 back (core notes, entry 19).

### 1.1 The macro

The table gives the binding rows and the main rows of the project's own.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| readback error, 0.2 to 0.4 Vp | at most 15 % | 11.50 % | ff_hot | met, drawn core |
| the same, 20 mismatch samples | at most 15 % | 2.76 % | tt | met, drawn core |
| readback error, 0.25 to 0.4 Vp (stretch) | at most 8 % | 8.25 % | ff_hot | missed by 0.25 point, drawn core (stretch, on `signoff/pending`) |
| the same, 20 mismatch samples (stretch) | at most 8 % | 1.60 % | tt | met, drawn core |
| output with no input, less 0.85 V | within 8 mV | 1.21 mV | ff_hot | met, drawn core |
| the same, mean and 3 sigma of 20 samples | within 8 mV | 4.66 mV | tt | met, drawn core |
| output at 0.4 Vp, less 0.65 V | within 8 mV | 2.62 mV | ff_hot | met, drawn core |
| the same, mean and 3 sigma of 20 samples | within 8 mV | 7.02 mV | tt | met, drawn core (on `signoff/pending` for its margin) |
| zero anchor at 1.08 V, 125 C, no mismatch | within 2.5 mV | 0.92 mV | ff | met, drawn core |
| full-scale anchor at 1.08 V, 125 C, no mismatch | within 2.5 mV | 1.11 mV | ss | met, drawn core |
| zero loop phase margin | at least 55 deg | 71.9 deg at 1.93 MHz | tt | met, drawn core (73.0 deg at 2.45 MHz at ff_hot) |
| full-scale loop phase margin | at least 55 deg | 84.0 deg at 1.48 MHz | ff_hot | met, drawn core |
| both loops at ff, 1.32 V, -40 C | at least 55 deg | 71.7 and 72.5 deg | ff | met, drawn core |
| 5 mV step of the 0.85 V target | at most 10 % | 1.27 % | ff_hot | met, drawn core |
| 5 mV step of the 0.65 V target | at most 10 % | 0.98 % | ss_cold | met, drawn core |
| both steps at ff, 1.32 V, -40 C | at most 10 % | 4.70 and 3.23 % | ff | met, drawn core |
| enable to zero anchor within 2 mV, `en` 1 us after a 100 ns supply ramp | at most 2 us | 1.11 us | ff_hot | met, drawn core |
| enable to full-scale anchor within 2 mV, the same | at most 2 us | 1.49 us | ss_cold | met, drawn core |
| enable from the disabled operating point to both anchors within 2 mV | at most 2 us | 1.35 and 1.48 us | ss_cold | met, drawn core |
| end of a 100 ns supply ramp with `en` high to both anchors within 2 mV | at most 2 us | 1.16 and 1.52 us | ff_hot, ss_cold | met, drawn core |
| test pin against the selected node, 50 pF | at most 10 mV | 0.62 mV | ss_cold | met, buffer biased by an ideal 5 uA unit, not `bias_gen` |
| the same, 30 mismatch samples | at most 10 mV | 3.93 mV | tt | met, buffer biased by an ideal 5 uA unit, not `bias_gen` |
| test buffer as a follower into 50 pF | at least 55 deg | 73.7 deg | ff_hot | met, buffer biased by an ideal 5 uA unit, not `bias_gen` |
| supply power, buffer on | at most 400 uW | 322.2 uW | tt | met, drawn core |
| enable through the logic, two amplitudes, whole macro | at most 15 % | 11.31 % | ff_hot | met, drawn core (0.41 % at tt) |
| model output against the transistors, 0 to 0.4 Vp | at most 10 mV | 4.65 mV | ff_hot | met, model against the drawn core (0.64 mV at ss_cold, 0.85 at tt) |
| controller's self-checking bench and reset test | 0 failures, 0 unknown | 0, 0 | | met, RTL in Icarus |
| controller routed: violations, slow and fast slack with 5% derate | 0, at least 0 ns | 0, 0.31 ns, 0.10 ns | | met, routed layout |
| bias generator start-up from enable and from the rails | at most 200 ns | 75.9 ns | ff_hot | met |
| nbias unit current | 2.5 to 10 uA | 3.13 to 7.94 uA | | met |
| lock threshold and release | 40 to 180 mV, at least 20 mV | 76.5 to 162.2, 62.4 mV | | met |
| controller through d_cosim: outputs toggled, hold release | 0 missing, at most 600 ns | 0, 513 ns | | met |

The zero loop at ff_hot read 73.0 deg in this run but 60.9 deg in the CI runs of e7ab32d and 43d80fa, whose loops differ from it only by the junctions and overlaps of switches that are off: the current record's floor moves loop figures at ff by up to 12 deg under netlist changes that leave the loops as they are (loops notes, section 1.2, design review R4-7), so that row is not known to within the 5.9 deg by which its lowest reading clears the limit. The core notes' entry 18 compares the vp drivers there.

The Verilog-A model's worth is its speed. In the same run the model bench simulated the model and the calibrated core (loops closed, det_array as drawn) on the same amplitudes, 0 to 0.4 Vp: the model took 1.19, 1.41 and 1.50 CPU-seconds and the transistors 181.2, 226.1 and 177.5 at tt, ss_cold and ff_hot, a ratio of 118 to 160 (143 over the three corners together), while the outputs agreed within 0.85, 0.64 and 4.65 mV. The model notes give its equations and fit, and `doc/linearity.md` and `doc/temperature.md` its records from 0 to 0.5 Vp and from -40 to 125 C.

The controller, routed by OpenROAD-flow-scripts on the kit's standard cells in the same run (`make flow`), has 117 logic cells (2540 um2 after synthesis, 2907 um2 placed at 49% of the core) on a die of 114.69 um by 114.69 um, no violation after detailed routing, and at a 50 ns clock with a 5% derate setup and hold slack of 9.64 and 0.31 ns at the slow corner and 9.86 and 0.10 ns at the fast corner.

A second mismatch draw of the drawn core (`signoff sim signoff/moudet.toml sweep --corner tt --seed 7`, 2026-12-25, the cells of e7ab32d) read 6.07 mV (zero anchor, mean 0.19 mV, sigma 1.96 mV) and 6.45 mV (full-scale anchor, mean 1.63 mV, sigma 1.61 mV) as the 3-sigma bound, against 4.66 and 7.00 mV (sigma 1.47 and 1.69 mV) on the locked draw; the same draw with the old vp driver (commit da65f77) had read 6.10 and 6.51 mV. Both rows are met on both draws, the full-scale anchor by 1.0 mV on the locked draw, and the zero anchor's sigma misses the 1.8 mV that the mismatch notes aim at on the second draw. A third draw of the same circuit in operation, which a drawn power-down pair in the vg driver gave every device after it, read the full-scale bound at 9.24 mV against 8 (`signoff sim signoff/moudet.toml sweep --corner tt --samples 20`, 2026-12-26); the pair now draws no mismatch, so the locked draw is that of before and reads 7.02 mV in this run (core notes, entry 19). The full-scale row is thus met on the locked draw without margin, and stands on `signoff/pending` for it.

### 1.2 Drawn against schematic

The table compares the `sweep` figures of the drawn, extracted core (the clone's run of 1e4af08) with the schematic (`signoff sim signoff/moudet.toml sweep --corner tt,ss_cold,ff_hot --samples 0 --schematic`, 2026-12-24, commit da65f77). The schematic column was run before the power-down changes of both line drivers (core notes, entries 18 and 19) and was not run again, so the columns differ by those changes as well as by the drawing. The schematic's mismatch run was not made, so its mismatch column is empty.

| Figure | Corner | Schematic | Drawn |
|---|---|---|---|
| readback error, 0.2 to 0.4 Vp (%) | tt | 0.29 | 0.21 |
| | ss_cold | 7.40 | 7.90 |
| | ff_hot | 11.00 | 11.50 |
| zero anchor less 0.85 V (mV) | tt | 0.26 | 0.22 |
| | ss_cold | 0.09 | 0.27 |
| | ff_hot | 0.68 | 1.21 |
| full-scale anchor less 0.65 V (mV) | tt | 1.00 | 1.14 |
| | ss_cold | 0.90 | 0.72 |
| | ff_hot | 2.35 | 2.62 |
| full-scale anchor at 1.08 V, 125 C (mV) | ff | 1.36 | 1.06 |
| zero anchor, mean / sigma / 3-sigma bound (mV) | tt, mismatch | not run | 0.26 / 1.47 / 4.66 (20 samples) |
| full-scale anchor, mean / sigma / 3-sigma bound (mV) | tt, mismatch | not run | 1.93 / 1.70 / 7.02 (20 samples) |

In the CI run of b4f80fc, with the same vp driver in both columns, the drawn array moved the full-scale anchor up by up to 0.75 mV and the readback error by at most 0.4 point. The full-scale anchor's systematic part at ff_hot is still above the 2 mV that the design aims at (core notes, entry 15.1). With worst-case passives at ff, 1.08 V, 125 C the schematic now reads it at 1.82 mV (`signoff sim benches/crossings.toml sweep --corner ff_hot_passives_worst --at vdd=1.08 --at temp=125 --samples 0 --schematic`, 2026-12-24), against 2.59 mV in the crossing record, whose windows came before the change.

The loops testbench was also run on the drawn core at five corners of supply and temperature beyond the locked ones (`signoff sim signoff/moudet.toml loops` with `--corner` and `--at`). Three rows are of 2026-12-24 with the cells of da65f77, before the vp driver's power-down change, and were not run again; the row at ff, 1.08 V, -40 C is of 2026-12-25 with the cells of e7ab32d, and the row at ss, 1.32 V, -40 C of 2026-12-26 with the cells of 1e4af08 (the same figures as with those of e7ab32d). The zero loop keeps 61.1 to 85.8 degrees and the full-scale loop 76.9 to 112.2 degrees. At ff, 1.08 V, -40 C, which is not one of the eight crossings of `make crossings`, the records start at 2.25 us (voltage) and 2 us (current).

| Corner | Zero loop | Full-scale loop | Cells |
|---|---|---|---|
| ss, 1.32 V, -40 C | 85.8 deg at 1.47 MHz | 76.9 deg at 1.38 MHz | 1e4af08 |
| ss, 1.08 V, 125 C | 75.8 deg at 1.12 MHz | 89.1 deg at 0.37 MHz | da65f77 |
| ss, 1.32 V, 125 C | 68.8 deg at 0.69 MHz | 112.2 deg at 0.97 MHz | da65f77 |
| ff, 1.08 V, 125 C | 65.8 deg at 1.86 MHz | 88.9 deg at 0.64 MHz | da65f77 |
| ff, 1.08 V, -40 C | 61.1 deg at 2.45 MHz | 87.6 deg at 0.79 MHz | e7ab32d |

### 1.3 The drawn array and the operating-point rules

`signoff run signoff/det_array.toml` in the clone ended in SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, capacitance extraction, the match row (main output against each replica with the lines held) met at the three corners, and the planted layout fault caught by LVS. The array is 228.7 um by 228.3 um (52,224 um2). `signoff/operating_point.toml` holds the device-margin rules of the core on the schematic, because an extracted netlist renames the devices that they read. The table gives them from the clone's run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| full-scale NMOS, VDS less VDS,sat at the crest | at least 0.05 V | -0.032 V | ff_hot | missed (pending) |
| full-scale load PMOS, Vov less 3 VSD | at least 0 V | -0.46 V | ff_hot | out of reach (pending) |
| Cs over 9 times the NMOS gate capacitance | at least 1 | 4.32 | ff_hot | met |
| amplifier output windows, four rows | at least 0 V | 0.039 V | ss_cold | met |

The drawn array is shown below (`make layout`). The main detector and the full-scale replica are mirrored about the horizontal axis, and their capacitors sit above and below the strip.

![det_array layout](doc/det_array_layout.png)

### 1.4 CPU time

The clone's run of commit 1e4af08 (section 1) took 50 min 56 s, and `time` counted 262.8 CPU-minutes (260.6 user, 2.2 system), over the 200 CPU-minute budget by 63, with the wake testbench new in it. Scratch simulations shared its 8 cores up to a load of about 20. The run of 8fea878 (section 1), with the same netlists and no other simulation, counted 272.8 user CPU-minutes, so the sharing did not raise the `time` count measurably; the column of 1e4af08 below brackets each run by wall time and runs high where the cores were shared. The two runs of 2026-12-25 follow.

The clone's run of commit e7ab32d took 50 min 48 s on 8 cores, and `time` counted 256.5 CPU-minutes (254.6 user, 1.9 system) for the whole of `.ci/run`, over the 200 CPU-minute budget by 55. The check is on `signoff/pending` as `ci_cpu_budget`. The same machine ran a fresh clone of commit b4f80fc straight after, with the vp driver of before and the same benches but for the start-up ramp and the loops' later candidates: it counted 270.9 CPU-minutes (269.0 user, 1.9 system) in 55 min 25 s, against 187.0 (185.5 user) in that commit's own run of 2026-12-24. So this machine ran about 1.45 times slower on 2026-12-25 than on 2026-12-24, and the change did not add to the count. On a 2-core machine at today's speed the run would take about 130 minutes, over the two hours; that is an estimate, not a run. The project's CI passed commit c440852, which has the same benches but the old vp driver, in 4474 s.

The table gives each testbench's share in the three runs. The simulation testbenches are counted by `python3 -m moudet.runtime build/signoff/*` from the run folders, which brackets each run by wall time (from its deck to the last file it wrote) and so counts a little high on a full machine. The model bench and its planted fault are counted from the CPU seconds that the bench prints for its own ngspice runs.

| Testbench | Runs | 1e4af08, CPU minutes | e7ab32d, CPU minutes | b4f80fc, CPU minutes |
|---|---|---|---|---|
| sweep | 25 | 105.9 | 86.2 | 95.3 |
| loops | 4 | 64.9 | 69.0 | 71.0 |
| steps | 4 | 28.0 | 27.7 | 30.1 |
| startup | 3 | 19.3 | 18.0 | 16.1 |
| top | 3 | 16.8 | 15.2 | 14.8 |
| wake | 3 | 16.5 | not in it | not in it |
| model (fit, model and transistor runs) | 3 | 9.9 | 10.4 | 11.3 |
| model again, with the planted loop-amplifier fault | 3 | 8.8 | 10.3 | 11.1 |
| op | 3 | 7.4 | 9.0 | 10.1 |
| power | 1 | 3.9 | 3.7 | 4.1 |
| match, testpin, bias, lock, ctrl_smoke, buffer | 51 | 3.4 | 3.4 | 3.9 |
| flow (OpenROAD, one thread; 154 CPU-seconds in a run of commit 237430a, not counted in these) | 1 | about 2.6 | about 2.6 | about 2.6 |
| the rest: Python environment, unit tests, Icarus, extraction, DRC, LVS, the other faults | | not counted apart | not counted apart | not counted apart |

The startup testbench now ramps the supply and records 3.7 us instead of 6.1 us, and the top testbench 3.1 us instead of 4.5 us; the loops at ss_cold record from 4.25 and 4 us instead of 3.25 and 2.75 us. Each `loops` transient pauses past a candidate record from 1.5 us on, in steps of 0.25 us, keeps the first that closes on itself, and otherwise goes on up to 5.5 us; each `sweep` and `model` run pauses before its amplitude steps at 1.4 us and moves them on by 0.1 us while either replica still drifts, up to 2 us (design review R4-1).

## 2 Use

Two commands cover the project:

- `make` runs the main job, the typical-corner sweep of the core, and prints
  the transfer table and the readback error.
- `make test` builds the controller, runs the unit tests and the Icarus
  testbenches, and runs `signoff run` on every configuration in `signoff/`.

Both commands first build the Python environment they need in `build/venv`
(the `moudet` package with NumPy and pytest, from PyPI), so a fresh clone
needs nothing more than the tools listed below. `.ci/run` installs the
system packages it needs and runs `make test`.

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failing item stands on `signoff/pending` with its
reason, so the design is not finished.

Other targets serve the design work, and their results are committed with the run that made them:

| Target | What it does |
|---|---|
| `make layout` | draws det_array into `build/layout/det_array.gds` and `doc/det_array_layout.png` |
| `make extract` | extracts the drawn det_array with `signoff extract` and merges its fingers for the core benches |
| `make curve` | regenerates the readback table from a fine typical-corner sweep of the extracted core |
| `make mismatch` | regenerates the anchor mismatch table in `doc/notes/mismatch.md` |
| `make crossings` | runs the benches at eight corners beyond the locked three and writes `doc/crossings.md` |
| `make model` | compiles the Verilog-A model of the core (`model/moudet.va`) with OpenVAF into `build/model/moudet.osdi` |
| `make linearity` | sweeps the model from 0 to 0.5 Vp at the three corners and writes `doc/linearity.md` |
| `make temperature` | runs the model from -40 to 125 C at three supplies, checks it once against the transistors and writes `doc/temperature.md` |
| `make flow` | runs the controller through the OpenROAD flow into `build/flow` (synthesis, floorplan, placement, clock tree, routing) and reports each corner's slack |
| `make abuse` | runs the abuse records (late tone, test select, enable toggle, lost tone, overdrive) and writes `doc/abuse.md` |
| `make plots` | draws the datasheet's curves into `doc/plots` from the run folders of a sign-off run (`PLOT_RUN`, default `build/signoff/moudet`) |

The tools used are ngspice with the kit's OSDI models, OpenVAF, Icarus Verilog (also
through ngspice's `d_cosim`), KLayout with its Python module and the kit's PCells,
Magic and Netgen (through `signoff`), Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) for the controller, and Python 3.11 with NumPy (and matplotlib for `make plots`).

## 3 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a leaf block |
| `circuit/` | core and top levels, connections only, and the controller's `d_cosim` wrapper |
| `rtl/` | controller RTL and its cosimulation wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `moudet/` | measurement code that the benches' post scripts call, the readback table, the model's fit and bench, and the generators of the datasheet's table, curves and abuse records |
| `tests/` | unit tests, test cases and the controller's Icarus testbenches |
| `model/` | Verilog-A model of the detectors and loops, and the SPICE subcircuit that joins them |
| `flow/` | the controller's OpenROAD flow configuration, constraints and per-corner slack script |
| `layout/` | the `klayout.db` script that draws det_array, and the finger merge of its extraction |
| `signoff/` | sign-off configurations (the macro, the drawn det_array, the operating-point rules), locked limits and the pending list |
| `doc/` | datasheet and its curves, design review table, abuse, crossing-corner, linearity and temperature records, layout picture and notes on design failures |

## 4 Simulation cost

A 2.4 GHz tone forces about 60,000 to 85,000 time steps per simulated microsecond. On the schematic the core (three detectors, both loops, bias generator, lock detector and the idle test mux) costs about 60 s of CPU per simulated microsecond at tt, and the whole macro with the controller and the test buffer about 250 s. The drawn det_array costs 1.26 times the schematic once its fingers are merged and its resistor body nets are shunted (the extraction notes give the causes), so the `sweep` testbench took 2.6 CPU-minutes a run on average in the CI run of b4f80fc (3.4 at tt before its amplitude steps were allowed to start once the loops settle). Every testbench starts from an enable with the line drivers pre-charged and keeps only the windows its measurement needs.

The CPU minutes of each testbench in the recorded CI run are counted by `python3 -m moudet.runtime build/signoff/*` from the run folders (from each deck to the last file its run wrote), and are given in section 1.
