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

## 1 Results

The figures below come from the fresh-clone run of `.ci/run` (`make test`) on commit da65f77, started on 2026-12-24 with an empty HOME on this machine's 8 cores, with no other simulation running. It ended with exit code 0 after 38 min 41 s, and `time` counted 198.0 CPU-minutes of user time and 1.2 of system time for the whole run. The macro's rows are judged with det_array drawn and extracted, and every other block on the schematic. `signoff/det_array.toml` ended in SIGNOFF PASS. `signoff/moudet.toml` and `signoff/operating_point.toml` ended in SIGNOFF OPEN, because the rows that miss stand on `signoff/pending` with their figures and reasons: the model and the controller's flow, which are not built yet, the crest margin, and the load margin, which is out of reach with this load (core notes, entry 14). Two faults still to be planted and three open findings of the design review (R3-7 to R3-9) are listed there as well.

Since the run of cfa0070 the sweep, top and curve testbenches average the last 50 ns of each amplitude step, where the main output has settled (core notes, entry 15.1), and the readback curve was regenerated with those windows. The whole-macro testbenches run at `xtrtol` 7 (core notes, entry 17). A revision of both line drivers, which cut the power-down current to at most 6.65 uA and the full-scale replica's offset at ff_hot from 3.1 to 1.2 mV, was built and taken back out, because its full-scale loop wrote no loops record at ss_cold (core notes, entry 15, and design review R3-12 to R3-19). The circuits are those of cfa0070.

### 1.1 The macro

The table gives the binding rows and the main rows of the project's own.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| readback error, 0.2 to 0.4 Vp | at most 15 % | 11.16 % | ff_hot | met, drawn core |
| the same, 20 mismatch samples | at most 15 % | 2.77 % | tt | met, drawn core |
| readback error, 0.25 to 0.4 Vp (stretch) | at most 8 % | 8.08 % | ff_hot | missed, drawn core (stretch) |
| the same, 20 mismatch samples (stretch) | at most 8 % | 1.62 % | tt | met, drawn core |
| output with no input, less 0.85 V | within 8 mV | 0.66 mV | ff_hot | met, drawn core |
| the same, mean and 3 sigma of 20 samples | within 8 mV | 4.65 mV | tt | met, drawn core |
| output at 0.4 Vp, less 0.65 V | within 8 mV | 3.10 mV | ff_hot | met, drawn core |
| the same, mean and 3 sigma of 20 samples | within 8 mV | 7.12 mV | tt | met, drawn core |
| zero anchor at 1.08 V, 125 C, no mismatch | within 2.5 mV | 0.81 mV | ss | met, drawn core |
| full-scale anchor at 1.08 V, 125 C, no mismatch | within 2.5 mV | 1.57 mV | ff | met, drawn core |
| zero loop phase margin | at least 55 deg | 62.5 deg at 2.65 MHz | ff_hot | met, drawn core |
| full-scale loop phase margin | at least 55 deg | 81.7 deg at 1.37 MHz | ff_hot | met, drawn core |
| both loops at ff, 1.32 V, -40 C | at least 55 deg | 72.1 and 76.4 deg | ff | met, drawn core |
| 5 mV step of the 0.85 V target | at most 10 % | 1.10 % | ff_hot | met, drawn core |
| 5 mV step of the 0.65 V target | at most 10 % | 0.94 % | ss_cold | met, drawn core |
| both steps at ff, 1.32 V, -40 C | at most 10 % | 4.92 and 3.88 % | ff | met, drawn core |
| enable to zero anchor within 2 mV | at most 2 us | 1.09 us | ff_hot | met, drawn core |
| enable to full-scale anchor within 2 mV | at most 2 us | 1.64 us | ss_cold | met, drawn core |
| test pin against the selected node, 50 pF | at most 10 mV | 0.62 mV | ss_cold | met |
| the same, 30 mismatch samples | at most 10 mV | 3.93 mV | tt | met |
| test buffer as a follower into 50 pF | at least 55 deg | 73.7 deg | ff_hot | met |
| supply power, buffer on | at most 400 uW | 322.7 uW | tt | met, drawn core |
| enable through the logic, two amplitudes, whole macro | at most 15 % | 11.00 % | ff_hot | met, drawn core (4.38 % at tt) |
| bias generator start-up from enable and from the rails | at most 200 ns | 75.9 ns | ff_hot | met |
| nbias unit current | 2.5 to 10 uA | 3.13 to 7.94 uA | | met |
| lock threshold and release | 40 to 180 mV, at least 20 mV | 76.5 to 162.2, 62.4 mV | | met |
| controller through d_cosim: outputs toggled, hold release | 0 missing, at most 600 ns | 0, 513 ns | | met |

A second mismatch draw of the drawn core (`signoff sim signoff/moudet.toml sweep --corner tt --seed 7`, 2026-12-24, commit da65f77) read 6.10 mV (zero anchor, mean 0.21 mV, sigma 1.96 mV) and 6.51 mV (full-scale anchor, mean 1.68 mV, sigma 1.61 mV) as the 3-sigma bound, against 4.65 and 7.12 mV (sigma 1.47 and 1.70 mV) on the locked draw. Both rows are met on both draws, the full-scale anchor by 0.9 mV on the locked draw, and the zero anchor's sigma misses the 1.8 mV that the mismatch notes aim at on the second draw.

### 1.2 Drawn against schematic

The table compares the `sweep` figures of the drawn, extracted core (the clone's run) with the schematic (`signoff sim signoff/moudet.toml sweep --corner tt,ss_cold,ff_hot --samples 0 --schematic`, 2026-12-24, commit da65f77). The schematic's mismatch run was not made for this commit, so its mismatch column is empty.

| Figure | Corner | Schematic | Drawn |
|---|---|---|---|
| readback error, 0.2 to 0.4 Vp (%) | tt | 0.29 | 0.23 |
| | ss_cold | 7.40 | 7.80 |
| | ff_hot | 11.00 | 11.16 |
| zero anchor less 0.85 V (mV) | tt | 0.26 | 0.23 |
| | ss_cold | 0.09 | 0.03 |
| | ff_hot | 0.68 | 0.66 |
| full-scale anchor less 0.65 V (mV) | tt | 1.00 | 1.20 |
| | ss_cold | 0.90 | 0.94 |
| | ff_hot | 2.35 | 3.10 |
| full-scale anchor at 1.08 V, 125 C (mV) | ff | 1.36 | 1.57 |
| zero anchor, mean / sigma / 3-sigma bound (mV) | tt, mismatch | not run | 0.24 / 1.47 / 4.65 (20 samples) |
| full-scale anchor, mean / sigma / 3-sigma bound (mV) | tt, mismatch | not run | 2.03 / 1.70 / 7.12 (20 samples) |

The drawn array moves the full-scale anchor up by up to 0.75 mV and the readback error by at most 0.4 point. The full-scale anchor's systematic part at ff_hot is still above the 2 mV that the design aims at (core notes, entry 15.1). With worst-case passives at ff, 1.08 V, 125 C the schematic now reads it at 1.82 mV (`signoff sim benches/crossings.toml sweep --corner ff_hot_passives_worst --at vdd=1.08 --at temp=125 --samples 0 --schematic`, 2026-12-24), against 2.59 mV in the crossing record, whose windows came before the change.

The loops testbench was also run on the drawn core at five corners of supply and temperature beyond the locked ones (`signoff sim signoff/moudet.toml loops` with `--corner` and `--at`, 2026-12-24, the cells of da65f77). The zero loop keeps 65.8 to 85.7 degrees and the full-scale loop 76.0 to 112.2 degrees. At ff, 1.08 V, -40 C, which is not one of the eight crossings of `make crossings`, the full-scale output was still moving more than 50 uV over the record, so that run has no figure and stands on `signoff/pending`.

| Corner | Zero loop | Full-scale loop |
|---|---|---|
| ss, 1.32 V, -40 C | 85.7 deg at 1.46 MHz | 76.0 deg at 1.44 MHz |
| ss, 1.08 V, 125 C | 75.8 deg at 1.12 MHz | 89.1 deg at 0.37 MHz |
| ss, 1.32 V, 125 C | 68.8 deg at 0.69 MHz | 112.2 deg at 0.97 MHz |
| ff, 1.08 V, 125 C | 65.8 deg at 1.86 MHz | 88.9 deg at 0.64 MHz |
| ff, 1.08 V, -40 C | no record | no record |

### 1.3 The drawn array and the operating-point rules

`signoff run signoff/det_array.toml` in the clone ended in SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, capacitance extraction, the match row (main output against each replica with the lines held) met at the three corners, and the planted layout fault caught by LVS. The array is 228.7 um by 228.3 um (52,224 um2). `signoff/operating_point.toml` holds the device-margin rules of the core on the schematic, because an extracted netlist renames the devices that they read. The table gives them from the clone's run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| full-scale NMOS, VDS less VDS,sat at the crest | at least 0.05 V | -0.033 V | ff_hot | missed (pending) |
| full-scale load PMOS, Vov less 3 VSD | at least 0 V | -0.46 V | ff_hot | out of reach (pending) |
| Cs over 9 times the NMOS gate capacitance | at least 1 | 4.32 | ff_hot | met |
| amplifier output windows, four rows | at least 0 V | 0.040 V | ss_cold | met |

The drawn array is shown below (`make layout`). The main detector and the full-scale replica are mirrored about the horizontal axis, and their capacitors sit above and below the strip.

![det_array layout](doc/det_array_layout.png)

### 1.4 CPU time

The clone's run took 38 min 41 s on 8 cores, over the 30 minutes that CI aims at, and `time` counted 199.2 CPU-minutes (198.0 user, 1.2 system) for the whole of `.ci/run`, within the 200 CPU-minute target with no margin. On a 2-core machine that is about 100 minutes of simulation. The table gives each testbench's share, counted by `python3 -m moudet.runtime build/signoff/*` from the run folders. It brackets each run by wall time, with no other simulation on the machine.

| Testbench | Runs | CPU minutes |
|---|---|---|
| sweep | 25 | 76.0 |
| loops | 4 | 65.8 |
| steps | 4 | 21.2 |
| startup | 3 | 11.8 |
| top | 3 | 11.1 |
| op | 3 | 6.3 |
| power | 1 | 3.0 |
| match, testpin, bias, lock, ctrl_smoke, buffer | 51 | 2.5 |
| total | 94 | 197.7 |

The whole-macro testbenches (startup, top, power) took 26 CPU-minutes, against 89 in the run of cfa0070, whose figures are upper bounds from a shared machine. They now run at `xtrtol` 7, which cut a startup run at tt from 244k to 108k time points (core notes, entry 17). The loops record still starts at 4 us, because the coupled pair's slow mode at ss_cold leaves the full-scale output moving by more than 50 uV over a record from 3 us (loops notes, section 5). The model, the controller's flow and the abuse records are not built yet and will add to the run.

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

The tools used are ngspice with the kit's OSDI models, OpenVAF, Icarus Verilog (also
through ngspice's `d_cosim`), KLayout with its Python module and the kit's PCells,
Magic and Netgen (through `signoff`), and Python 3.11 with NumPy.

## 3 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a leaf block |
| `circuit/` | core and top levels, connections only, and the controller's `d_cosim` wrapper |
| `rtl/` | controller RTL and its cosimulation wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `moudet/` | measurement code that the benches' post scripts call, and the readback table |
| `tests/` | unit tests, test cases and the controller's Icarus testbenches |
| `model/` | Verilog-A model of the detectors and loops, and the SPICE subcircuit that joins them |
| `layout/` | the `klayout.db` script that draws det_array, and the finger merge of its extraction |
| `signoff/` | sign-off configurations (the macro, the drawn det_array, the operating-point rules), locked limits and the pending list |
| `doc/` | design review table, crossing-corner record, layout picture and notes on design failures |

## 4 Simulation cost

A 2.4 GHz tone forces about 60,000 to 85,000 time steps per simulated microsecond. On the schematic the core (three detectors, both loops, bias generator, lock detector and the idle test mux) costs about 60 s of CPU per simulated microsecond at tt, and the whole macro with the controller and the test buffer about 250 s. The drawn det_array costs 1.26 times the schematic once its fingers are merged and its resistor body nets are shunted (the extraction notes give the causes), so the `sweep` testbench takes 3.4 CPU-minutes a run at tt. Every testbench starts from an enable with the line drivers pre-charged and keeps only the windows its measurement needs.

The CPU minutes of each testbench in the recorded CI run are counted by `python3 -m moudet.runtime build/signoff/*` from the run folders (from each deck to the last file its run wrote), and are given in section 1.
