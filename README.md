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

RESULTS_TABLE

## 2 Use

Two commands cover the project:

- `make` runs the main job, the typical-corner sweep of the core, and prints
  the transfer table and the readback error.
- `make test` builds the controller, runs the unit tests and the Icarus
  testbenches, and runs `signoff run` on every configuration in `signoff/`.

`.ci/run` installs what the check needs (a Python environment with the
`moudet` package and pytest) and runs `make test`.

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failing item stands on `signoff/pending` with its
reason, so the design is not finished.

The tools used are ngspice with the kit's OSDI models, Icarus Verilog (also
through ngspice's `d_cosim`), and Python 3.11 with NumPy.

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
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and notes on design failures |

## 4 Simulation cost

A 2.4 GHz tone forces about 60,000 to 85,000 time steps per simulated microsecond. The core (three detectors, both loops, bias generator, lock detector and the idle test mux) costs about 73 s of CPU per simulated microsecond at tt: the sweep testbench (2.8 us) took 3 min 26 s in `signoff sim signoff/moudet.toml sweep --corner tt` on 2026-12-23. The whole macro with the controller and the test buffer costs about 250 s per simulated microsecond: the startup testbench (3.8 us, since cut to 3.0 us) took 16 min at tt in the same way, with the earlier bias generator of 43 devices. Every testbench therefore starts from an enable with the line drivers pre-charged and keeps only the windows its measurement needs.
