# moudet datasheet

## 1 Description

moudet is a replica-calibrated RF amplitude detector hard macro for the test port of a 2.4 GHz transceiver on IHP SG13G2. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C, and reports the amplitude at `rf_in` as a DC voltage at `out`: 0.85 V with no signal, falling to 0.65 V at 0.4 Vp.

A main detector and two matched replicas share a gate bias (`vg`) and a load gate (`vp`). Each detector is an AC-coupled NMOS rectifier near threshold with a degenerated and bypassed source, a triode PMOS load in series with a poly resistor, and an RC low-pass at the drain. The zero replica takes no signal, and a five-transistor amplifier moves `vg` until its output sits at `vref_zero` (0.85 V). The full-scale replica takes a 0.4 Vp reference tone at `rf_ref`, and a second amplifier moves `vp` until its output sits at `vref_full` (0.65 V). The main detector then reads through one fixed typical-corner curve at every corner, with no further trim. The technique follows the two-point calibration by zero-RF and maximum-RF replicas in "A 230 uW built-in on-chip auto-calibrating RF amplitude detector in 65 nm CMOS" (Kifle et al.), sections 4 and 5.

The block diagram shows the signal path, the two loops and the test port.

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

## 2 Ports

The macro has one supply. Every analog input is high impedance at DC.

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |
| rf_in | RF input | 0 to 0.4 Vp at 2.4 GHz, 50 ohm source | signal to measure, AC-coupled on chip |
| rf_ref | RF input | 0.4 Vp at 2.4 GHz, 50 ohm source | reference tone of the full-scale replica, present whenever `en` is high |
| vref_zero | analog input | 0.85 V | zero anchor target |
| vref_full | analog input | 0.65 V | full-scale anchor target |
| out | analog output | 0.85 to 0.65 V | detector output, for a capacitive load up to 1 pF |
| test_pin | analog output | 0.05 V to vdd less 0.15 V | buffered copy of the selected node into 50 pF, high impedance when off |
| clk | digital input | 20 MHz | controller clock |
| rst_n | digital input | | asynchronous reset, synchronous release |
| en | digital input | | enable, synchronised |
| test_sel0, test_sel1 | digital inputs | | test select code: 0 off, 1 `out`, 2 `vg`, 3 `vp` |
| ready | digital output | | the replicas held apart by the lock threshold for 16 cycles after the hold, and no test selection changed in the last 2.5 us; it does not show that the anchors have settled |

## 3 Operating conditions

The macro is specified over the ranges below. The locked sign-off corners are tt (1.2 V, 27 C), ss_cold (slow devices and worst-case passives, 1.08 V, -40 C) and ff_hot (fast devices and best-case passives, 1.32 V, 125 C).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Input frequency | | 2.4 | | GHz |
| Input amplitude, specified range | 0.2 | | 0.4 | Vp |
| Reference tone amplitude | | 0.4 | | Vp |
| Clock frequency | | 20 | | MHz |
| Load at `out` | | | 1 | pF |
| Load at `test_pin` | | 50 | | pF |

## 4 Electrical characteristics

The table gives every row of the specification and of the project's own sign-off, from the fresh-clone CI run of commit 1e4af08 (`.ci/run`, 2026-12-26), whose cells differ from this release only in comments. The View column says what each figure was measured on: the core with det_array drawn and extracted and every other block on its schematic, the schematic alone, the Verilog-A model against that core, the routed controller, or the controller RTL in Icarus. Stretch rows are goals beyond the specification and do not gate the sign-off. signoff's Status column reads "on the schematic" for every simulated row, because signoff extracts no layout itself; the View column gives what was simulated. The device-margin rules of the core (`signoff/operating_point.toml`) are in the README, section 1.3. The two enable rows time the whole macro from an `en` edge 1 us after the supply has ramped from 0 V in 100 ns, and the two supply-ramp rows time it from the end of that ramp with `en` high throughout. Beyond the three corners, with the vg driver before its power-down change, the enable rows read 1.40 and 1.83 us at ss, 1.08 V, 125 C, 1.15 and 1.32 us at ff, 1.08 V, 125 C and 1.05 and 1.07 us at ss, 1.32 V, -40 C, and at most 1.06 and 1.38 us in four mismatch samples at ss_cold (`signoff sim signoff/moudet.toml startup` with `--at` and `--samples`, 2026-12-25, core notes, entry 18); they were not run again with the landed vg driver, which moved the full-scale row at ss_cold from 1.29 to 1.49 us. The two rows from the disabled operating point (wake testbench) start the whole macro from its DC operating point with `en` low and raise `en` 0.1 us in.

<!-- electrical table: generated by python3 -m moudet.datasheet, do not edit -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| worst readback error, 0.2 to 0.4 Vp at 2.4 GHz | at most 15 | 11.503 | % | ff_hot | 0.21213 | 11.503 | met on the schematic | extracted det_array, other blocks schematic |
| worst readback error, 0.2 to 0.4 Vp, every mismatch sample | at most 15 | 2.7595 | % | tt sample 4 | 0.21921 | 2.7595 | met on the schematic | extracted det_array, other blocks schematic |
| worst readback error, 0.25 to 0.4 Vp | at most 8 | 8.2452 | % | ff_hot | 0.050152 | 8.2452 | missed on the schematic (stretch) | extracted det_array, other blocks schematic |
| worst readback error, 0.25 to 0.4 Vp, every mismatch sample | at most 8 | 1.5973 | % | tt sample 4 | 0.21372 | 1.5973 | met on the schematic (stretch) | extracted det_array, other blocks schematic |
| output with no input, less 0.85 V | at least -8, at most 8 | 1.211 | mV | ff_hot | 0.218 | 1.211 | met on the schematic | extracted det_array, other blocks schematic |
| output with no input, less 0.85 V, mean and 3 sigma | at least -8, at most 8 | 4.6631 | mV | tt, 3sigma of 20 samples | -4.1462 | 4.6631 | met on the schematic | extracted det_array, other blocks schematic |
| output at 0.4 Vp, less 0.65 V | at least -8, at most 8 | 2.616 | mV | ff_hot | 0.722 | 2.616 | met on the schematic | extracted det_array, other blocks schematic |
| output at 0.4 Vp, less 0.65 V, mean and 3 sigma | at least -8, at most 8 | 7.0163 | mV | tt, 3sigma of 20 samples | -3.1664 | 7.0163 | met on the schematic | extracted det_array, other blocks schematic |
| zero-input loop at its quiescent point, other loop closed | at least 55 | 71.937 | deg | tt | 71.937 | 72.999 | met on the schematic | extracted det_array, other blocks schematic |
| full-scale loop at its quiescent point, other loop closed | at least 55 | 83.974 | deg | ff_hot | 83.974 | 90.461 | met on the schematic | extracted det_array, other blocks schematic |
| 5 mV step of the 0.85 V target, under the tone | at most 10 | 1.2713 | % | ff_hot | 0.050566 | 1.2713 | met on the schematic | extracted det_array, other blocks schematic |
| 5 mV step of the 0.65 V target, under the tone | at most 10 | 0.98465 | % | ss_cold | 0.018129 | 0.98465 | met on the schematic | extracted det_array, other blocks schematic |
| enable to zero-input anchor within 2 mV of final | at most 2 | 1.1103 | us | ff_hot | 0.74309 | 1.1103 | met on the schematic | extracted det_array, other blocks schematic |
| enable to full-scale anchor within 2 mV of final | at most 2 | 1.4945 | us | ss_cold | 0.93323 | 1.4945 | met on the schematic | extracted det_array, other blocks schematic |
| test pin against the selected node into 50 pF, 10 us after selection | at most 10 | 0.61998 | mV | ss_cold | 0.47573 | 0.61998 | met on the schematic | schematic, nbias from an ideal 5 uA source instead of bias_gen |
| the same, every mismatch sample | at most 10 | 3.9275 | mV | tt sample 22 | 0.4877 | 3.9275 | met on the schematic | schematic, nbias from an ideal 5 uA source instead of bias_gen |
| test buffer as a follower into 50 pF | at least 55 | 73.696 | deg | ff_hot | 73.696 | 88.469 | met on the schematic | schematic, nbias from an ideal 5 uA source instead of bias_gen |
| average supply power, loops settled, buffer on | at most 400 | 322.2 | uW | tt | 322.2 | 322.2 | met on the schematic | extracted det_array, other blocks schematic |
| enable through the logic, settle, read back two amplitudes | at most 15 | 0.40719 | % | tt | 0.40719 | 0.40719 | met on the schematic | extracted det_array, other blocks schematic |
| the same at every corner | at most 15 | 11.307 | % | ff_hot | 0.40719 | 11.307 | met on the schematic | extracted det_array, other blocks schematic |
| model output against the transistors, 0 to 0.4 Vp | at most 10 | 4.649 | mV | ff_hot | 0.643 | 4.649 | met on the schematic | model against the extracted core |
| failed checks of the self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed layout |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.3082 | ns | tt | 0.3082 | 0.3082 | met | routed layout |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.096 | ns | tt | 0.096 | 0.096 | met | routed layout |
| controller outputs that never toggled through d_cosim | at most 0 | 0 |  | tt | 0 | 0 | met | schematic |
| en edge to hold release through d_cosim | at most 600 | 513.27 | ns | tt | 513.27 | 513.27 | met | schematic |
| bias generator from enable to nbias within 2% | at most 200 | 38.646 | ns | tt | 21.868 | 38.646 | met on the schematic | schematic |
| bias generator enabled from the opposite rails | at most 200 | 75.936 | ns | ff_hot | 67.391 | 75.936 | met on the schematic | schematic |
| current of one nbias unit, which sets every amplifier tail | at least 2.5, at most 10 | 3.127 | uA | ss_cold | 3.127 | 7.9417 | met on the schematic | schematic |
| lock asserts between the idle and the locked replica difference | at least 40, at most 180 | 162.16 | mV | ff_hot | 76.45 | 162.16 | met on the schematic | schematic |
| lock releases above a replica difference of 20 mV | at least 20 | 62.355 | mV | ss_cold | 62.355 | 140.61 | met on the schematic | schematic |
| output with no input, less 0.85 V, at 1.08 V and 125 C | at least -2.5, at most 2.5 | 0.92 | mV | ff_hot temp=125 vdd=1.08 | 0.493 | 0.92 | met on the schematic | extracted det_array, other blocks schematic |
| output at 0.4 Vp, less 0.65 V, at 1.08 V and 125 C | at least -2.5, at most 2.5 | 1.112 | mV | ss_cold temp=125 vdd=1.08 | 1.063 | 1.112 | met on the schematic | extracted det_array, other blocks schematic |
| zero-input loop, other loop closed, ff at 1.32 V and -40 C | at least 55 | 71.656 | deg | ff_hot temp=-40 vdd=1.32 | 71.656 | 71.656 | met on the schematic | extracted det_array, other blocks schematic |
| full-scale loop, other loop closed, ff at 1.32 V and -40 C | at least 55 | 72.54 | deg | ff_hot temp=-40 vdd=1.32 | 72.54 | 72.54 | met on the schematic | extracted det_array, other blocks schematic |
| 5 mV step of the 0.85 V target, ff at 1.32 V and -40 C | at most 10 | 4.6976 | % | ff_hot temp=-40 vdd=1.32 | 4.6976 | 4.6976 | met on the schematic | extracted det_array, other blocks schematic |
| 5 mV step of the 0.65 V target, ff at 1.32 V and -40 C | at most 10 | 3.232 | % | ff_hot temp=-40 vdd=1.32 | 3.232 | 3.232 | met on the schematic | extracted det_array, other blocks schematic |
| end of a supply ramp with en high to zero-input anchor within 2 mV of final | at most 2 | 1.1624 | us | ff_hot | 0.79022 | 1.1624 | met on the schematic | extracted det_array, other blocks schematic |
| end of a supply ramp with en high to full-scale anchor within 2 mV of final | at most 2 | 1.5165 | us | ss_cold | 0.98788 | 1.5165 | met on the schematic | extracted det_array, other blocks schematic |
| enable from the disabled operating point to zero-input anchor within 2 mV of final | at most 2 | 1.3465 | us | ss_cold | 0.91401 | 1.3465 | met on the schematic | extracted det_array, other blocks schematic |
| enable from the disabled operating point to full-scale anchor within 2 mV of final | at most 2 | 1.4779 | us | ss_cold | 0.9415 | 1.4779 | met on the schematic | extracted det_array, other blocks schematic |
<!-- end of electrical table -->

Power-down and enable. With `en` low both line drivers' gates are held at a rail, so `vg` rests near vss and `vp` at vdd with no current. At its DC operating point with `en` low and the tones at their DC value, the whole macro draws 0.15 uA at tt, 0.10 uA at ss_cold and 2.44 uA at ff_hot, and 0.13 to 2.24 uA at ss, 1.32 V, -40 C, ss, 1.08 V, 125 C and ff, 1.08 V, 125 C; the controller runs as RTL there and adds no current (scratch operating points of the wake testbench, 2026-12-26, design review R3-7). The wake rows of the table start the whole macro from that state and raise `en` 0.1 us in. Beyond the three corners they read 1.15 and 1.14 us at ss, 1.08 V, 125 C, 1.19 and 1.36 us at ff, 1.08 V, 125 C and 1.24 and 1.28 us at ss, 1.32 V, -40 C, and in four mismatch samples at ss_cold at most 1.35 and 1.62 us (`signoff sim signoff/moudet.toml wake` with `--at` and `--samples 4`, 2026-12-26, core notes, entry 19).

One figure a user needs is not met; it stands on the pending list.

- `ready` after a late reference tone (design review R3-9). On the whole macro at tt with the tone 3 us late, `ready` rose 1.26 us after the tone with the full-scale replica 302 mV below its target, and both anchors came within 2 mV only 1.64 and 1.81 us after the tone (abuse records, `make abuse` at commit b0e07f6). Apply the reference tone before `en`, or wait 2 us after it arrives, before trusting `ready`.

Two more items stand on the pending list. The stretch goal on the readback error from 0.25 to 0.4 Vp reads 8.25% against 8% at ff_hot (the table; 7.98% before the vg driver's power-down change), and the full-scale anchor's mismatch row, met at 7.02 mV on the locked draw, read 9.24 mV on another draw of the same circuit (README, section 1.1, core notes, entry 19).

The abuse records give the recovery from a lost tone, a 1 Vp overdrive, an `en` toggle and test selections, each with its run.

## 5 Typical curves

The curves are drawn by `make plots` (`moudet/plots.py`) from the records that the testbenches wrote in the fresh-clone CI run of commit 1e4af08 (2026-12-26), and each PNG names that run in its corner. The layout picture comes from `make layout`.

Figure 1 gives the main output against the input amplitude at the three corners, with the typical-corner readback curve that every corner reads through (`sweep` testbench, drawn core).

![Transfer curve](plots/transfer.png)

Figure 2 gives the readback error through that curve from 0.2 to 0.4 Vp at the three corners, and the spread of the 20 mismatch samples at tt. The dashed lines are the specification's 15%.

![Readback error](plots/error.png)

Figure 3 gives both replica outputs on the whole macro at the three corners from the `en` edge, which comes 1 us after the supply has ramped from 0 V in 100 ns (`startup` testbench). The grey bands are 2 mV either side of the targets.

![Start-up of both anchors](plots/startup.png)

Figure 4 gives the gain and phase of both replica loops at the three corners, from Middlebrook's combination of the voltage and current injections (`loops` testbench). Near the crossovers the current record reads the amplifier-side current against a floor of about its own size, so the phase there carries a few degrees of uncertainty (design review R4-7).

![Loop gain and phase](plots/loops.png)

Figure 5 gives the test pin settling into 50 pF after each selection, against the selected node (`testpin` testbench).

![Test pin](plots/testpin.png)

## 6 Controller timing

The controller `moudet_ctrl` runs from `clk` at 20 MHz (50 ns a cycle). The table gives its sequence in clock cycles, from the RTL's parameters.

| Event | Timing | Condition |
|---|---|---|
| `en` synchronised | 2 to 3 cycles after the `en` edge | two-flop synchroniser |
| `bias_en` and `hold` rise | 1 cycle after the synchronised `en` | |
| `hold` falls, loops released | 8 cycles (400 ns) after `hold` rises | `vg` and `vp` held at their pre-charge levels before |
| `ready` rises | 16 cycles (800 ns) after `lock` is synchronised high with `hold` low | and no `test_sel` change in the last 50 cycles |
| `ready` falls | 3 cycles after `lock` falls, 1 cycle after the synchronised `en` falls or a new `test_sel` code is taken | stays low for 50 cycles (2.5 us) after a change of `test_sel` |
| `test_sel` taken | 3 cycles after a stable change | both bits must agree in two samples |
| mux select | every selection passes one cycle with all three switches open | break before make |
| `buf_en` | follows a non-zero `test_sel` code with `en` high | buffer output high impedance when off |
| `en` low | `bias_en`, `hold`, selects, `buf_en` and `ready` low 1 cycle after the synchronised edge | |

`lock_detect` asserts `lock` when the zero replica's output exceeds the full-scale replica's by about 0.1 V, so `ready` stays low while the reference tone is absent, because both replicas then sit at the same level. The replicas separate by that much during the hold, so after an enable `ready` rises a fixed 16 cycles after the hold ends, about 28 cycles (1.4 us) after the `en` edge, whether or not the anchors have settled. `ready` shows that the loops are running with the tone present, not that the anchors are within 2 mV. Reads must wait for the anchors' settling time after `en` (section 4).

## 7 Layout

det_array, the three detectors with their capacitors, is drawn as one common-centroid group by `layout/det_array.py` and measures 228.7 um by 228.3 um (52,224 um2, the script's output in the layout notes, section 2, from `signoff run signoff/det_array.toml` at commit abf1c57; the CI run of 1e4af08 drew the same array). The main detector and the full-scale replica are mirrored about the horizontal axis, and the zero replica takes the columns that map onto themselves. The other blocks are simulated as schematics with estimated wire loads. The layout notes give the placement and the unit sizes.

![det_array layout](det_array_layout.png)

The controller `moudet_ctrl` is synthesised by Yosys and placed and routed by OpenROAD-flow-scripts on the kit's standard cells (`make flow`). In the CI run of commit 1e4af08 the routed block has 117 logic cells (2540 um2 after synthesis, 2907 um2 placed, 49% of the core), a die of 114.69 um by 114.69 um, no violation after detailed routing, and at a 50 ns clock with a 5% derate the worst setup and hold slack of 9.64 and 0.31 ns at the slow corner and 9.86 and 0.10 ns at the fast corner. The macro's top level, which would join the controller, det_array and the other blocks, is not drawn.

## 8 Using the model in a deck

The Verilog-A model stands in for the calibrated core where a simulation needs the macro's transfer but not its transistors, for example in a transceiver's test-port deck. It is compiled by `make model` into `build/model/moudet.osdi`. The subcircuit `moudet_model` in `model/moudet_model.sp` joins three detector instances and the two loop integrators. Its ports are `rf_in rf_ref out out_zero out_full vg vp vdd vss`, and it takes the RF waveforms behind their 50 ohm sources, ahead of the on-chip coupling capacitors, as the macro does. The targets 0.85 V and 0.65 V are built in, so the model has no `vref_zero` or `vref_full` port and no enable. A deck needs three parts.

1. Load the compiled model in the control block before the first analysis: `pre_osdi build/model/moudet.osdi`.
2. Include a parameter set, the cards `.model detector moudet_det ...` and `.model loops moudet_loops ...`. The model testbench writes one for each corner into its run folder (`model_params.spice`); the tt set holds at every supply and temperature, because the fit carries the temperature laws of VT0, Ispec and the resistors.
3. Include `model/moudet_model.sp` and instantiate it: `Xdet rf_in rf_ref out out_zero out_full vg vp vdd 0 moudet_model`. `benches/model_fixture.sp` is a complete example with the supply, both tones behind 50 ohm and the 1 pF load at `out`.

The model needs no device library. Its loops start from their fitted operating points and settle within about 2 us, with no hold or pre-charge phase, so it does not model the enable sequence, the controller, the lock detector or the test port. Use a trapezoidal transient with a maximum step of 30 ps under the 2.4 GHz tone, as the testbenches do.

## 9 What was run, and what was not

The list gives what stands behind this datasheet.

- Run in CI, from a fresh clone with an empty HOME (`.ci/run`, commit 1e4af08, 2026-12-26): the three sign-off configurations. `signoff/det_array.toml` checks the drawn array (the kit's DRC, LVS, capacitance extraction, the match row at three corners, and a planted layout fault). `signoff/moudet.toml` runs every row of the specification and of the project at tt, ss_cold and ff_hot and at the crossings its rows name, 20 mismatch samples of the sweep and 30 of the test pin at tt, the model bench, the controller's Icarus testbenches and OpenROAD flow, and three planted faults. `signoff/operating_point.toml` checks the device-margin rules of the core on the schematic. The unit tests of the measurement code run first.
- Run outside CI, each record naming its run: the abuse records (`make abuse`), the model's linearity and temperature records (`make linearity`, `make temperature`), eight supply and temperature crossings beyond the locked corners (`make crossings`), a second mismatch draw of the sweep, the loops at five crossings, the startup testbench at three crossings and four mismatch samples (README, section 1; core notes, entry 18), and the wake testbench at three crossings and four mismatch samples at ss_cold (core notes, entry 19). The abuse, linearity, temperature and crossing records, and the loops at three of the five crossings, were made before the vp driver's power-down change (core notes, entry 18) and were not run again with it; the second mismatch draw, the startup crossings and samples and the loops at ss, 1.32 V, -40 C and ff, 1.08 V, -40 C were made after it but before the vg driver's power-down change (core notes, entry 19), and were not run again with that.
- Not run: any block but det_array and the controller has no layout, so the loop amplifiers, line drivers, bias generator, lock detector, test multiplexer and test buffer are simulated as schematics with estimated wire loads, and no whole-macro layout, extraction or LVS exists. The startup testbench ramps the supply from 0 V in 100 ns with no initial condition and raises `en` 1 us later, and the top testbench ramps it with `en` already high; slower ramps were not run. There is no noise analysis, no input-impedance or return-loss figure at `rf_in`, no ESD or ageing check, and no mismatch run of the whole macro beyond four samples of the startup testbench at ss_cold (core notes, entry 18) and the wake testbench's samples (core notes, entry 19), nor of the core at corners other than tt. The controller's routed netlist was timed in OpenROAD at its slow and fast corners but not simulated.
