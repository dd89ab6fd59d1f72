# Extraction notes

Failures met while putting the drawn det_array under the core testbenches. Each entry gives the symptom, the cause and the fix. The runs were made on 2026-12-23 with `signoff sim` at tt, on the first drawn array (sizes of the landed schematic).

## 1 Extracted core four times slower

Symptom: the `sweep` testbench on the core took 12 CPU-minutes a run with Magic's extraction of det_array, against 2.7 on the schematic, with the same number of time points (140,063). Alone, det_array's own `match` testbench took 40 s against 2.7 s.

Cause: two parts. Magic writes every drawn finger and every dummy as its own instance, so the three rfmode=1 NMOS ran as 24 non-quasi-static instances and 12 shorted dummies were simulated with them. That alone accounted for less than half of the time: with the fingers merged the `match` testbench still took 21 s. The rest came from 58 nets, one for each resistor unit (dummies included), that touch only capacitors, mostly to vss and in proportion to the unit's area, so they are taken to be the rppd bodies. signoff ties each to ground through 1e15 ohm, and those nodes slowed every solver step about fivefold. Removing every capacitor left the time unchanged, and removing the 58 nets alone brought it to 4.7 s.

Fix: `make extract` runs `signoff extract` and then `layout/merge_fingers.py`, and the core configuration simulates that netlist through its `extracted` key. The script merges fingers that share all four nets into one instance with `ng` fingers and the summed width and junction areas, which is how the kit's model describes a multi-finger device, and drops instances whose terminals all sit on one net. Every other line stays as Magic wrote it. Node elimination of the body nets was tried first and kept the couplings exactly, but with the wider Rs and Rl it left less than the half of Magic's capacitance that signoff requires (799 of 1624 fF), so the nets are kept and the simulator option `rshunt=1e9` puts 1 Gohm from every node to ground instead. The `match` testbench then took 6.3 s with Magic's own netlist and the same figures to 0.1 uV. With merged fingers and the option, the core `sweep` took 3.4 CPU-minutes a run at tt, 1.26 times the schematic, and its figures moved by at most 0.1 mV against Magic's own netlist (zero anchor 0.60 against 0.58 mV, full-scale anchor 1.59 against 1.67 mV).

## 2 Operating-point rules on the extracted core

Symptom: the `op` testbench gave no figure on the extracted core, because its measures read the device operating points of the full-scale NMOS and PMOS by their schematic names (`@n.xcore.xdet.xfull.xmn...`), and signoff renumbers the devices of an extracted netlist.

Fix: the `op` testbench and its design-rule rows moved to their own configuration, `signoff/operating_point.toml`, which simulates the schematic at the same three corners. The binding rows stay in `signoff/moudet.toml` on the drawn det_array.
