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
| ready | digital output | | both loops locked, and no test selection changed in the last 2.5 us |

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

`lock_detect` asserts `lock` when the zero replica's output exceeds the full-scale replica's by about 0.1 V, so `ready` stays low while the reference tone is absent, because both replicas then sit at the same level.

## 7 Layout

det_array, the three detectors with their capacitors, is drawn as one common-centroid group by `layout/det_array.py` and measures 228.7 um by 228.3 um (52,224 um2). The main detector and the full-scale replica are mirrored about the horizontal axis, and the zero replica takes the columns that map onto themselves. The other blocks are simulated as schematics with estimated wire loads. The layout notes give the placement and the unit sizes.

![det_array layout](det_array_layout.png)
