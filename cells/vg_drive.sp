*======================================================================
* vg_drive.sp    gate-bias line driver with pre-charge
*======================================================================

.subckt vg_drive ota vg nbias hold en vdd vss

* hold and enable complements
XMhp hold_b hold vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XMep en_b   en   vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ minimum-length inverter, drives only switch gates
XMen en_b   en   vss vss sg13_lv_nmos w=0.5u l=0.13u

*----------------------------------------------------------------------
* Pre-charge, during hold only
*----------------------------------------------------------------------
* A copy of the driver in diode connection and four bias units act on
* the gate directly, at the amplifier mirror's current density, so the
* gate sits at the amplifier's balanced level and the driver puts its
* balanced current into the hold diode. Every switch sits at a rail or
* above the sink, because a minimum transmission gate at the gate's
* level is nearly off at ss_cold.
XMrq ref_s  hold_b vdd   vdd sg13_lv_pmos w=16u l=0.35u       $ switch, the vp driver's density at 20 uA, short for little charge at release
XMrp gate   gate   ref_s vdd sg13_lv_pmos w=64u l=2u  ng=8    $ four mirror units, a copy of the driver
XMrs gate   hold   pre_s vss sg13_lv_nmos w=1u  l=0.13u       $ switch above the sink, so its drop costs no accuracy
XMrn pre_s  nbias  vss   vss sg13_lv_nmos w=16u l=1u  ng=4    $ four bias units, 20 uA at tt

* Out of hold and in power-down the copy's source is parked on vg, so
* no node floats on the gate and the copy stays off.
XMv1 ref_s  hold_b vg    vss sg13_lv_nmos w=1u  l=0.13u       $ minimum size: the copy's source charge at release, then leakage

* amplifier connect, open during hold
XMsn ota    hold_b gate  vss sg13_lv_nmos w=1u  l=0.13u
XMsp ota    hold   gate  vdd sg13_lv_pmos w=2u  l=0.13u

*----------------------------------------------------------------------
* Power-down
*----------------------------------------------------------------------
* With en low the gate is held at vdd and vg at vss, and the hold diode
* is open, so the driver and the detectors are off with no current, and
* every start, also the first after a supply ramp, pre-charges the gate
* and the line from the same state. With vg at vdd instead, the
* detectors' rf-mode model stopped the loops testbench's transient at
* its first step at ss_cold (core notes, entry 19).
XMo1 off_s  en     vdd   vdd sg13_lv_pmos w=1u  l=0.13u       $ stacked pair, little leakage into the gate in operation
XMo2 gate   en     off_s vdd sg13_lv_pmos w=1u  l=0.13u
XMz  vg     en_b   vss   vss sg13_lv_nmos w=1u  l=0.13u       $ minimum size, the line is driven in operation

*----------------------------------------------------------------------
* Output stage
*----------------------------------------------------------------------
* The driver and the sink copy the amplifier's mirror and tail, so the
* amplifier output rests at its balanced level whatever vg the replica
* needs. In operation the line has no DC load of its own.

XMd  vg     gate   vdd  vdd sg13_lv_pmos w=64u l=2u ng=8    $ four mirror units
XMk  vg     nbias  sink vss sg13_lv_nmos w=16u l=1u ng=4    $ four bias units, the driver's balanced current
XMks sink   hold_b vss  vss sg13_lv_nmos w=20u l=0.13u ng=2 $ about 30 ohm, 0.5 mV of degeneration at 20 uA

* Miller compensation
XRz  gate   zero   vss      rppd     w=1u  l=7u              $ about 2 kohm, near 1/gm of the driver, removes the right-half-plane zero
XCm  zero   vg     cap_cmim w=36u l=36u                      $ 2 pF, zero loop near 1.4 MHz at ss_cold, well above the full-scale loop

* Hold level of the line, switched in during hold only: a detector
* device with 4 kohm of degeneration in diode connection. At the
* driver's 20 uA it stops vg at 0.33 to 0.41 V over process, supply and
* temperature, at the low end of the 0.31 to 0.85 V that the zero
* replica needs, so that every start leaves the hold with vg at or
* below its need and the replicas high, and the loops raise vg from
* below.
XMl  vg      vg   dsrc    vss sg13_lv_nmos w=40u l=1u ng=8  $ the detectors' device, near threshold at 20 uA, so the level follows their VGS
XRd  dsrc    diode_s vss      rppd     w=1u  l=15.2u        $ 4 kohm; the core notes' entry 19 compares 3 to 10 kohm
XMls diode_s hold vss     vss sg13_lv_nmos w=4u l=0.13u     $ switch, a few mV at 20 uA
.ends vg_drive
