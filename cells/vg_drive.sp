*======================================================================
* vg_drive.sp    gate-bias line driver with pre-charge
*======================================================================

.subckt vg_drive ota vg nbias hold vdd vss

* hold complement
XMhp hold_b hold vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* pre-charge level, on during hold only
XMrs pre_s hold  vss vss sg13_lv_nmos w=4u  l=0.13u      $ switch
XMrn pre   nbias pre_s vss sg13_lv_nmos w=16u l=1u ng=4 $ 4 bias units, 20 uA, slews the compensation cap within the hold
XMrp pre   pre   vdd vdd sg13_lv_pmos w=64u l=2u ng=8 $ 4 amplifier mirror units, so pre is the balanced amplifier output

* line booster, on during hold only
* It copies the pre-charge level onto the line at twice the driver's
* current. The pre-charge switch is nearly off at mid-rail at ss_cold, so
* the driver alone charged the line from 0 V too slowly for the hold.
XMbp boost  pre    vdd  vdd sg13_lv_pmos w=128u l=2u ng=16 $ eight mirror units
XMbs vg     hold_b boost vdd sg13_lv_pmos w=8u  l=0.13u    $ switch

* amplifier connect, open during hold
XMsn ota   hold_b gate vss sg13_lv_nmos w=1u l=0.13u
XMsp ota   hold   gate vdd sg13_lv_pmos w=2u l=0.13u

* pre-charge switch
XMpn pre   hold   gate vss sg13_lv_nmos w=1u l=0.13u
XMpp pre   hold_b gate vdd sg13_lv_pmos w=2u l=0.13u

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
XCm  zero   vg     cap_cmim w=40u l=40u                      $ 2.4 pF, zero loop near 2.2 MHz at ff_hot, a third of the Rs Cs zero

* park, high during hold and while nbias is off
XMpu park   vss    vdd    vdd sg13_lv_pmos w=0.5u l=20u     $ weak pull-up, long so it stays below one bias unit
XMpa park   nbias  park_s vss sg13_lv_nmos w=4u   l=1u      $ one bias unit
XMpb park_s hold_b vss    vss sg13_lv_nmos w=1u   l=0.13u   $ switch

* power-down pulls
* The driver gate would otherwise keep the charge it had in operation and
* leave the driver on with the macro disabled, and the diode alone takes
* milliseconds to bring the line below the detectors' threshold.
XMou off    vss    vdd    vdd sg13_lv_pmos w=0.5u l=20u     $ weak pull-up, as for park
XMod off    nbias  vss    vss sg13_lv_nmos w=4u   l=1u      $ one bias unit
XMop alive  off    vdd    vdd sg13_lv_pmos w=1u   l=0.13u
XMon alive  off    vss    vss sg13_lv_nmos w=0.5u l=0.13u
XMgu gate   alive  vdd    vdd sg13_lv_pmos w=1u   l=1u      $ long, so its leakage at ff_hot stays under 1 nA on the amplifier output
XMvd vg     off    vss    vss sg13_lv_nmos w=1u   l=0.13u   $ empties the line, so the detectors stop conducting

* hold level of the line
* The diode also holds vg low in power-down, where the line would
* otherwise float up to the rail and take the whole hold to pull down.
XMl  vg      vg   diode_s vss sg13_lv_nmos w=6u l=2u        $ VGS 0.56 to 0.60 V at the driver and booster's 60 uA, close to the detectors' need
XMls diode_s park vss     vss sg13_lv_nmos w=8u l=0.13u     $ switch, a few mV at 60 uA
.ends vg_drive
