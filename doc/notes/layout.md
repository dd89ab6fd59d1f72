# det_array layout notes

det_array is drawn by `layout/det_array.py` (`make layout`), which places the kit's PCells one at a time and writes `build/layout/det_array.gds` and `doc/det_array_layout.png`. Every device of the three detectors sits in one two-row strip about a horizontal axis. Each block repeats its top-row pattern in the bottom row with the main detector (A) and the full-scale replica (C) exchanged, so A and C are mirror images about the axis and their routes are alike. The zero replica (B) takes the columns that map onto themselves.

Each row ends in a dummy unit at both sides, tied to vss (vdd in the PMOS block). Substrate taps close the NMOS rows, and well taps close the PMOS rows inside one NWell. Every unit brings its pins to its upper edge, on Metal1 for the near terminal and on Metal3 for the far one, and the pins drop to Metal2 tracks in a channel above the top row and a mirrored channel below the bottom row. A net found in both channels is joined by one Metal4 link, and each capacitor plate reaches its track through a Metal4 drop. A's capacitors are placed above the strip and C's below it in the same columns, and B's capacitors and the two line capacitors take the last three columns.

## 1 Placement

The blocks are placed from left to right in the order of the table. The pattern gives the top row, and the unit count a detector follows from it.

| Block | Device | Units a detector | Unit | Top row |
|---|---|---|---|---|
| Rb | rppd | 2 in series | w = 1 um, l = 13.5 um | ABC |
| NMOS | sg13_lv_nmos | 4 in parallel | w = 10 um, l = 1 um, ng = 2 | ABCCBA |
| Rs | rppd | 4 in series | w = 6 um, l = 57.75 um | ABCCBA |
| Rf | rppd | 4 in series | w = 1 um, l = 9.5 um | ABCCBA |
| Rl | rppd | 4 in series | w = 4 um, l = 27.2 um | ABCCBA |
| PMOS | sg13_lv_pmos | 2 in parallel | w = 6 um, l = 2 um, ng = 1 | ABC |

The sizes are the constants at the top of the script. A MOS unit must keep the schematic's finger width, so the unit count of a MOS block must divide its `ng`, and the script stops otherwise (entry 3.1). A trial with Rs at 60 um, Rl at 1.5 um by 40 um and the PMOS at 16 um by 1.5 um with `ng = 4` in four units, changed only in that table and in a scratch copy of the schematic, passed DRC and LVS (`signoff run signoff/det_array.toml --only drc,lvs,pex`, 2026-12-23).

## 2 Results

The figures below are from `signoff run signoff/det_array.toml -v` on 2026-12-24 at commit abf1c57 (SIGNOFF PASS, 2 min 20 s of wall time and 5.1 CPU-minutes with other simulations running on the machine). The unit sizes are those of section 1, as `make layout` drew them in that run.

| Item | Figure |
|---|---|
| Area | 228.7 um by 228.3 um, 52,224 um2 |
| DRC, kit deck | no violation (density and antenna rules not run) |
| LVS | 32 devices and 9 ports match |
| Wiring capacitance, whole cell | 1617 fF |
| Planted fault (lost gate stub on one main NMOS unit) | caught by lvs |

The match testbench (`benches/det_array.sp`) holds `vg` at 0.6 V and `vp` at 0.37 V through 10 kohm and compares the main output with the zero replica's at no input and with the full-scale replica's at 0.4 Vp on both inputs behind 50 ohm. Its limit of 2 mV is a quarter of the 8 mV window of the anchor rows. The table gives the extracted figures of the same run.

| Corner | Main less zero replica, no input | Main less full-scale replica, 0.4 Vp | Main output, no input | Main output, 0.4 Vp |
|---|---|---|---|---|
| tt | -0.0002 mV | -0.0644 mV | 0.856 V | 0.666 V |
| ss_cold | -0.0003 mV | -0.2285 mV | 0.758 V | 0.239 V |
| ff_hot | -0.0002 mV | -0.0212 mV | 0.894 V | 0.759 V |

The lines are held at their typical-corner levels at every corner, so at ss_cold and ff_hot the outputs sit away from the anchors the loops would set.

Every core and whole-macro testbench of `signoff/moudet.toml` simulates this array as drawn, through `make extract` (the extraction notes give the finger merge), and the readback curve is regenerated from the extracted core by `make curve`. Only `signoff/operating_point.toml` still reads the schematic, because its rules probe devices by their schematic names.

## 3 Failures met

### 3.1 PMOS fingers narrower than the schematic's

Symptom: with the PMOS split into four units of one 3 um finger a detector, the extracted main output at no input read 0.8614 V at tt against 0.8562 V on the schematic, and the full-scale match was -0.30 mV at tt and 1.15 mV at ss_cold (`signoff sim signoff/det_array.toml match --corner tt`, with and without `--schematic`, and `signoff run signoff/det_array.toml`, 2026-12-23).

Cause: the schematic's load is `w = 12u ng = 2`, with 6 um fingers, and the kit's PMOS model does not scale a finger's current with its width alone.

Fix: the PMOS block uses two units of one 6 um finger a detector (ABC over CBA). The idle output then read 0.8565 V at tt, and the full-scale match fell to 0.008 mV.

### 3.2 Drawn array rectifies less than the schematic

Symptom: at tt and 0.4 Vp the extracted main output reads 0.664 V against 0.655 V on the schematic, while the idle outputs agree within 0.3 mV (same runs as 3.1).

Cause: not separated. The candidates are the NMOS simulated finger by finger in RF mode, with more gate capacitance, and about 30 fF of wiring on each gate and 40 fF on each drain.

Fix: none in det_array. All three detectors move alike, so the loops still calibrate the replicas. The readback curve was later regenerated from the extracted core, and every core testbench now runs the drawn array (section 2).

### 3.3 Metal2 notches between close stubs

Symptom: the trial with Rl 1.5 um wide (section 1) gave 8 errors of M2.b (0.21 um) on the vss tracks (`signoff run signoff/det_array.toml --only drc,lvs,pex`, 2026-12-23).

Cause: the near and far stubs of a dummy resistor land on the same track 0.6 um apart, and their 0.4 um Metal2 pads left a 0.2 um notch along the track.

Fix: vias that land on a track take no Metal2 pad, because the 0.3 um track encloses the cut.

### 3.4 Matched figures taken for a missing prefix

Symptom: the first run with two-unit PMOS loads failed the match row with "match_mv is 0.0094 against at most 2 mV, so it seems not to be printed in mV" (`signoff run signoff/det_array.toml`, 2026-12-23).

Cause: the matched detectors differ by microvolts, which signoff reads as a figure printed without its prefix.

Fix: the bench lists `match_mv` under `as_printed`.

### 3.5 Four layout builds at once

Symptom: four copies of the project ran `make extract` at the same time (2026-12-23), and all four stopped in the kit's PCell library with "No such file or directory" for `sg13g2_pycell_lib/ihp/via_stack_code.py`, which is present. Run one at a time, each copy built without error.

Cause: not found. The kit's PCell library is loaded by every process from the same folder, and the failure appeared only when several processes loaded it together.

Fix: none in the script. `make test` builds the layout once, and builds are run one at a time.
