# test_buffer design notes

## 1 Design

The test buffer is a unity follower with two stages. The first stage is a folded cascode with an NMOS and a PMOS input pair (2.5 uA tails each). Both pairs drain into folding nodes held about 0.2 V inside the rails, a PMOS mirror on top and NMOS sinks below. The second stage is a PMOS common-source driver with an NMOS current-sink load from the bias line. It is compensated by 8 pF of cap_cmim in series with 47 kohm of rppd, whose zero sits near the output pole with 50 pF on the pin. Every current is copied from `nbias`, and `en` low pulls each bias line to its rail.

The table gives the figures of the runs made on 2026-12-23 with `signoff sim signoff/moudet.toml testpin buffer`, on the schematic.

| Figure | tt | ss_cold | ff_hot | tt, 30 mismatch samples |
|---|---|---|---|---|
| testpin.error_mv | 0.49 | 0.62 | 0.54 | 3.94 worst, sigma 0.99 |
| buffer.pm_deg (worst of 0.05 V to vdd - 0.15 V) | 83.8 | 88.5 | 73.7 | not run |
| buffer.ugf_mhz at 0.6 V | 1.08 | 1.26 | 0.79 | not run |

## 2 Failures met during design

### 2.1 Wide single-finger PMOS

A PMOS drawn as one finger of 120 um carried 0.35 uA where 30 uA was intended, and its current fell as W grew beyond about 20 um. The kit's model is not valid for such fingers. Every device now keeps its fingers at 10 um or less through `ng`.

### 2.2 NMOS pair on diode loads

With the NMOS pair loaded by PMOS diodes, its drains sat one VSG (about 0.5 V) below vdd, so the pair cut off above about vdd - 0.4 V while the PMOS pair was already off. At ss_cold the out node (0.9 V) could not be followed. The NMOS pair now drains into folding nodes 0.2 V below vdd.

### 2.3 Error at 0.05 V with an NMOS driver

A version with an NMOS mirror at the second-stage gate and an NMOS driver showed up to 14 mV of error at 0.05 V at ff_hot. The driver was in triode at 0.05 V (second-stage gain near 1), and the mirror output ran at about 4 kT/q, so the first stage had a gain near 10. The first stage became a folded cascode (low-frequency loop gain about 75 dB) and the driver a PMOS, whose NMOS load may drop into triode at 0.05 V without harm.

### 2.4 Top mirror in triode

A top mirror of W/L = 1 at L = 8 um needed 0.31 V of VSD,sat against the 0.14 V that the folding node leaves. The mirror gate then moved with the input, squeezed the lower cascode and gave up to 5 mV of error. The mirror is now W/L = 10 (VSD,sat under 0.15 V).

### 2.5 Phase margin at ff_hot

With a 9 kohm nulling resistor the loop had 42 degrees of margin at ff_hot, because the small driver gives a low output pole into 50 pF. A 47 kohm resistor puts the zero near that pole and gives 74 degrees.

### 2.6 Offset from the sinks

The first mismatch run gave a sigma of 2.4 mV at the ends of the range, where only one pair works. The NMOS sinks (W/L = 4, 64 um2) contributed most, with a sensitivity of 2.4 mV per mV of their threshold difference. Sinks of W/L = 2 and 128 um2 brought the sigma to 1.8 mV at the ends and 1.1 mV in the middle.

### 2.7 Headroom at ff_hot and low input

At 0.05 V and ff_hot the upper cascode on the output side ran at 0.09 V VSD, because the driver's VSG fell to 0.36 V once its load current dropped in triode. The PMOS inputs also ran at 0.09 V VSD. The driver was cut to W/L = 8, the PMOS pair's body moved from its tail to vdd, and the cascode bias copies were sized to the density of the cascodes.

## 3 Open points

The off state leaks at ff_hot. The supply draws 0.4 uA, and a pin held between 0.05 V and 1.17 V sinks 0.3 to 0.74 uA through the NMOS load, measured with ngspice on the cell alone. Mismatch was run at tt, ss_cold and ff_hot only, and the crossings with passives at the opposite extreme were not run.
