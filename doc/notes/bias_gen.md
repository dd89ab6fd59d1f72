# bias_gen design notes

## 1 Design

The core is a constant-gm loop. The nbias diode is one consumer unit (`sg13_lv_nmos` w=4u l=1u), so nbias is the gate voltage of that unit at the core current. The resistor side has four units (K = 4) over a 110 kohm rppd and takes a quarter of the diode current through a 4:1 PMOS mirror. The rppd is sized so that a unit at VDS = 0.5 V takes 5 uA at tt. The diode itself runs at about 4 uA, because a unit at VDS = 0.3 V carries about 20% less than at 0.5 V.

An earlier version also had a `pref` output for the pre-charge of the line-driver gates, with its own branch, eight speed-up unit pairs and a timer. It was removed once the line drivers took their pre-charge level from a reference diode of their own (see the core notes), and the figures and entries below that name `pref` belong to that version.

The start-up device pulls pgate into nbias while sx is high. A 0.3 uA pull-up holds sx high until nbias has risen close to its final value. With `en` low, nbias is pulled to vss, pgate to vdd and sx to vss, and only leakage flows.

## 2 Results

The present version (no `pref`) gave these figures at tt in `signoff sim signoff/moudet.toml bias --corner tt` on 2026-12-23: start_ns 38.9, start_rails_ns 69.3, unit_ua 4.93, supply_ua 5.68 and off_na 7.0. The other corners of the present version come from the CI run.


The testbench loads nbias with 17 units at VDS = 0.5 V and pref with one unit and, through a transmission gate (NMOS w=4u, PMOS w=8u), with 2 pF of driver gates that start at vdd. The hold ends at 500 ns. A second copy starts enabled, with nbias at vdd and pref and pgate at vss. Settling is counted to 2% of each output's gate-source voltage (nbias from vss, pref from vdd). The table gives the figures of the runs made on 2026-12-23 on the version with `pref` with `signoff sim` on the bias testbench, on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias.start_ns | 58.2 | 118.0 | 57.4 |
| bias.start_rails_ns | 94.4 | 112.1 | 95.5 |
| bias.unit_ua | 4.94 | 3.11 | 7.93 |
| bias.pref_ua | 5.19 | 3.06 | 8.51 |
| bias.supply_ua | 10.9 | 6.81 | 17.7 |
| bias.off_na | 9.5 | 0.22 | 723 |
| bias.hold_error_mv | 0.22 | 0.35 | 0.16 |
| bias.hold_step_mv | 4.6 | 3.4 | 6.8 |

The same deck was also run once with ngspice directly at the crossings listed in section 9 of the moudet architecture. Every start-up stayed under 120 ns.

| Case | start_ns | start_rails_ns | unit_ua | supply_ua |
|---|---|---|---|---|
| ss, 1.32 V, -40 C | 61.0 | 93.0 | 3.38 | 8.04 |
| ff, 1.08 V, 125 C | 82.3 | 101.6 | 7.50 | 16.0 |
| ss, 1.08 V, -40 C, passives bcs | 103.3 | 94.9 | 3.86 | 8.40 |
| ff, 1.32 V, 125 C, passives wcs | 56.8 | 119.5 | 6.40 | 14.4 |

No mismatch run was made.

## 3 Failures met during design

### 3.1 Half-width diode

A core with a half-width diode (w=2u at 2.5 uA) put nbias 10 mV above the gate voltage of a full unit at 5 uA, because of the narrow-width effect, so a consumer would have taken about 30% more than intended. The diode is now a full unit and the resistor side is scaled by the PMOS mirror instead.

### 3.2 Slow core at ff_hot

With a 4:1 PMOS mirror at L = 2 um (20 um2 of gate on pgate) and a start-up that released at about half the final current, nbias took 120 ns to settle at ff_hot. The mirror is now at L = 1 um and the release device (XMnsd) is weaker, so the start-up holds until the core is near final. nbias now settles in 29 to 46 ns.

### 3.3 Boost on pref

A single pref branch of 5 uA needs about 280 ns to slew 2.3 pF by 0.6 V. Three boosts were tried before the speed-up branch. A PMOS pull-down from pref to vss lost its drive near the target through the body effect and let go 130 mV above the target at tt. An NMOS pull-down switched by a comparator of pref against a copy of nbias undershot by 50 to 130 mV, because the comparator's node at 1 uA was slow against a slew of 20 mV/ns. A proportional current-mode boost needed a ratio between a PMOS and an NMOS replica that held within 10 mV of pref at every corner, and at ff_hot the leakage of its output mirror pulled pref down by 10 to 30 mV. Unit pairs of the same density have no such ratio to hold.

### 3.4 Removal kicks

When the speed-up units were removed by opening their sources or drains, their channel charge moved nbias by up to 20 mV and pref by up to 17 mV at ff_hot. With the three-step removal, nbias moves by less than 2 mV and pref by about 5 mV for a few nanoseconds, then by 2 mV, which the diode takes back within 200 ns.

### 3.5 Overlapping steps

With the gate switches driven straight from the first, slow timer inverter, the pull-offs began while the gate switches still conducted, and nbias dipped by 7 mV at ff_hot. Two fast inverters now sharpen the first step, and long-channel inverters delay the later ones.

### 3.6 Timer at the opposite rails

A timer fed from the core's PMOS ran out in 10 ns when pgate started at vss, so the speed-up units were gone before pref had risen. pref then crept up from below and took 197 ns at tt and 227 ns at ss_cold. The timer now runs from a fixed 0.3 uA long-channel PMOS, and the same case settles in 94 to 112 ns.

### 3.7 px gate switch

With gate switches of w=0.5u, the gates of the PMOS speed-up units lagged pref at ss_cold and pref undershot by 13 mV. They are now w=2u (NMOS) and w=4u (PMOS).

### 3.8 Hold switch in the testbench

With pref near 0.5 V at ss_cold both halves of a transmission gate are weak. In the first runs a gate of NMOS and PMOS w=1u left the driver gates 6 mV above the final pref 300 ns after enable. The testbench now uses NMOS w=4u and PMOS w=8u (6.7 kohm at ss_cold), with which the driver gates lag pref by up to 70 mV during the slew and end the hold within 0.4 mV of it. The line drivers' own hold switches must be at least as strong.

### 3.9 Leakage and a floating node while disabled

With the speed-up drain switch closed while `en` was low, the eight NMOS units held vdd across them and the disabled bias drew 2.2 uA at ff_hot. The first timer inverter became a NOR with enb, so the branch is out while disabled and the leakage fell to 0.72 uA. In the first NOR the enb PMOS sat on top of the series pair, the node between the two PMOS floated while disabled, and the operating point failed at ss_cold in the lock testbench. The tm PMOS is now on top, and the open shared drain (xm) is held low.
