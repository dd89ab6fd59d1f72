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

The table is the `spec/table.md` of `signoff run signoff/moudet.toml`, run by `.ci/run` in a fresh clone of commit c416013 on 2026-12-23, on this machine's 8 cores (28 min). Every figure is from the schematic, with estimated wire loads, because det_array is not drawn yet. The rows without a figure (the model and the controller's flow, not built yet), the two design-rule rows of det_array (crest margin missed at tt and ff_hot, load margin at every corner) and the parts not built yet stand on `signoff/pending` with their reasons, so the run ends in SIGNOFF OPEN, not PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst readback error, 0.2 to 0.4 Vp at 2.4 GHz | at most 15 | 9.7221 | % | ff_hot | 0.21271 | 9.7221 | met on the schematic |
| worst readback error, 0.2 to 0.4 Vp, every mismatch sample | at most 15 | 2.8231 | % | tt sample 3 | 0.35595 | 2.8231 | met on the schematic |
| worst readback error, 0.25 to 0.4 Vp | at most 8 | 7.3042 | % | ff_hot | 0.13785 | 7.3042 | met on the schematic (stretch) |
| worst readback error, 0.25 to 0.4 Vp, every mismatch sample | at most 8 | 1.8706 | % | tt sample 12 | 0.35595 | 1.8706 | met on the schematic (stretch) |
| output with no input, less 0.85 V | at least -8, at most 8 | 1.035 | mV | ss_cold | -0.477 | 1.035 | met on the schematic |
| output with no input, less 0.85 V, mean and 3 sigma | at least -8, at most 8 | 7.493 | mV | tt, 3sigma of 20 samples | -5.6212 | 7.493 | met on the schematic |
| output at 0.4 Vp, less 0.65 V | at least -8, at most 8 | 3.075 | mV | ff_hot | 0.926 | 3.075 | met on the schematic |
| output at 0.4 Vp, less 0.65 V, mean and 3 sigma | at least -8, at most 8 | 7.7427 | mV | tt, 3sigma of 20 samples | -5.3733 | 7.7427 | met on the schematic |
| zero-input loop at its quiescent point, other loop closed | at least 55 | 89.896 | deg | ff_hot | 89.896 | 95.496 | met on the schematic |
| full-scale loop at its quiescent point, other loop closed | at least 55 | 61.84 | deg | ff_hot | 61.84 | 91.519 | met on the schematic |
| 5 mV step of the 0.85 V target, under the tone | at most 10 | 1.0471 | % | ss_cold | 0.067419 | 1.0471 | met on the schematic |
| 5 mV step of the 0.65 V target, under the tone | at most 10 | 4.792 | % | ff_hot | 0.2794 | 4.792 | met on the schematic |
| enable to zero-input anchor within 2 mV of final | at most 2 | 1.2906 | us | ff_hot | 0.88921 | 1.2906 | met on the schematic |
| enable to full-scale anchor within 2 mV of final | at most 2 | 1.3001 | us | ff_hot | 0.90591 | 1.3001 | met on the schematic |
| test pin against the selected node into 50 pF, 10 us after selection | at most 10 | 0.61629 | mV | ss_cold | 0.49131 | 0.61629 | met on the schematic |
| the same, every mismatch sample | at most 10 | 3.94 | mV | tt sample 22 | 0.44196 | 3.94 | met on the schematic |
| test buffer as a follower into 50 pF | at least 55 | 73.694 | deg | ff_hot | 73.694 | 88.461 | met on the schematic |
| average supply power, loops settled, buffer on | at most 400 | 327.19 | uW | tt | 327.19 | 327.19 | met on the schematic |
| enable through the logic, settle, read back two amplitudes | at most 15 | 4.4714 | % | tt | 4.4714 | 4.4714 | met on the schematic |
| the same at every corner | at most 15 | 9.9873 | % | ff_hot | 4.2235 | 9.9873 | met on the schematic |
| model output against the transistors, 0 to 0.4 Vp | at most 10 |  | mV |  |  |  | not measured |
| failed checks of the self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| controller outputs that never toggled through d_cosim | at most 0 | 0 |  | tt | 0 | 0 | met |
| en edge to hold release through d_cosim | at most 600 | 513.27 | ns | tt | 513.27 | 513.27 | met |
| bias generator from enable to nbias within 2% | at most 200 | 38.856 | ns | tt | 21.679 | 38.856 | met on the schematic |
| bias generator enabled from the opposite rails | at most 200 | 76.088 | ns | ff_hot | 67.55 | 76.088 | met on the schematic |
| lock asserts between the idle and the locked replica difference | at least 40, at most 180 | 161.99 | mV | ff_hot | 76.343 | 161.99 | met on the schematic |
| lock releases above a replica difference of 20 mV | at least 20 | 62.342 | mV | ss_cold | 62.342 | 140.51 | met on the schematic |
| full-scale NMOS, VDS less VDS,sat at the tone's crest | at least 0.05 | -0.043311 | V | ff_hot | -0.043311 | 0.11887 | missed on the schematic |
| full-scale load PMOS, Vov less 3 VSD | at least 0 | -0.45807 | V | ff_hot | -0.45807 | -0.067622 | missed on the schematic |
| Cs over 9 times the full-scale NMOS gate capacitance | at least 1 | 4.3266 |  | ff_hot | 4.3266 | 4.7666 | met on the schematic |
| zero-loop amplifier output above its saturation limit | at least 0 | 0.02385 | V | ss_cold | 0.02385 | 0.29836 | met on the schematic |
| full-scale amplifier output above its saturation limit | at least 0 | 0.20641 | V | ss_cold | 0.20641 | 0.4102 | met on the schematic |
| zero-loop amplifier output below its mirror's saturation limit | at least 0 | 0.16238 | V | ff_hot | 0.16238 | 0.40307 | met on the schematic |
| full-scale amplifier output below its mirror's saturation limit | at least 0 | 0.22677 | V | ff_hot | 0.22677 | 0.40009 | met on the schematic |

Both loop phase-margin rows take the loop gain from a voltage and a current injection on the same tones, because the impedance ratio at each injection point falls to about 2 (the `loops` testbench prints it). The full-scale loop at ff_hot, 61.8 degrees, is the closest to its limit.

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

The tools used are ngspice with the kit's OSDI models, Icarus Verilog (also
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
| `layout/` | the `klayout.db` script that draws det_array, and the finger merge of its extraction |
| `signoff/` | sign-off configurations (the macro, the drawn det_array, the operating-point rules), locked limits and the pending list |
| `doc/` | design review table, crossing-corner record, layout picture and notes on design failures |

## 4 Simulation cost

A 2.4 GHz tone forces about 60,000 to 85,000 time steps per simulated microsecond. On the schematic the core (three detectors, both loops, bias generator, lock detector and the idle test mux) costs about 60 s of CPU per simulated microsecond at tt, and the whole macro with the controller and the test buffer about 250 s. The drawn det_array costs 1.26 times the schematic once its fingers are merged and its resistor body nets are shunted (the extraction notes give the causes), so the `sweep` testbench takes 3.4 CPU-minutes a run at tt. Every testbench starts from an enable with the line drivers pre-charged and keeps only the windows its measurement needs.

The CPU minutes of each testbench in the recorded CI run are counted by `python3 -m moudet.runtime build/signoff/*` from the run folders (from each deck to the last file its run wrote), and are given in section 1.
