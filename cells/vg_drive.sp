*======================================================================
* vg_drive.sp    gate-bias line driver with pre-charge
*======================================================================

.subckt vg_drive ota vg nbias hold en vdd vss

* hold complement
XMhp hold_b hold vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* pre-charge level, on during hold only
XMrs pre_s hold  vss vss sg13_lv_nmos w=4u  l=0.13u      $ switch
XMrn pre   nbias pre_s vss sg13_lv_nmos w=16u l=1u ng=4 $ 4 bias units, 20 uA, slews the compensation cap within the hold
XMrp pre   pre   vdd vdd sg13_lv_pmos w=64u l=2u ng=8 $ 4 amplifier mirror units, so pre is the balanced amplifier output

* amplifier connect, open during hold
XMsn ota   hold_b gate vss sg13_lv_nmos w=1u l=0.13u
XMsp ota   hold   gate vdd sg13_lv_pmos w=2u l=0.13u

* pre-charge switch
* After a power-down the line rises from vss during the hold, and the
* Miller capacitor lifts the gate over the switch's resistance, which
* throttles the driver. At ss_cold both devices are weak at the gate's
* level, so the switch is four times the minimum (core notes, entry 19).
* Out of hold the PMOS sits near VGS = 0 with pre near vdd, and at
* ff_hot it leaks 0.17 uA into the amplifier output, which moves the
* zero anchor by about 0.5 mV there.
XMpn pre   hold   gate vss sg13_lv_nmos w=4u l=0.13u      $ four times the minimum
XMpp pre   hold_b gate vdd sg13_lv_pmos w=8u l=0.13u      $ the same, at twice the NMOS width for the PMOS mobility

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

* park, high during hold and while nbias is off
XMpu park   vss    vdd    vdd sg13_lv_pmos w=0.5u l=20u     $ weak pull-up, long so it stays below one bias unit
XMpa park   nbias  park_s vss sg13_lv_nmos w=4u   l=1u      $ one bias unit
XMpb park_s hold_b vss    vss sg13_lv_nmos w=1u   l=0.13u   $ switch

* hold level of the line
* In power-down the diode, still switched in, discharges the line.
XMl  vg      vg   diode_s vss sg13_lv_nmos w=2u l=2u        $ VGS 0.56 to 0.60 V at 20 uA over corners, close to the detectors' need
XMls diode_s park vss     vss sg13_lv_nmos w=4u l=0.13u     $ switch, a few mV at 20 uA

* power-down
* With en low nothing else sets the gate, so the pair holds it at vdd:
* the driver is off, the hold diode discharges the line to within 10 mV
* of vss, and every enable starts the hold from that state.
* The pair is off in operation, where its mismatch bears on no figure,
* so it draws none (mm_ok=0). The kit draws mismatch in netlist order,
* and a drawn pair would give every device after it, the full-scale
* amplifier among them, another draw of the same seeds.
XMo1 gate   en     off_s  vdd sg13_lv_pmos w=1u   l=0.13u mm_ok=0  $ stacked pair, minimum size: off in operation, where it adds two small junctions to the gate
XMo2 off_s  en     vdd    vdd sg13_lv_pmos w=1u   l=0.13u mm_ok=0
.ends vg_drive
