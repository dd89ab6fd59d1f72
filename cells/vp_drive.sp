*======================================================================
* vp_drive.sp    load-gate line driver with pre-charge
*======================================================================

.subckt vp_drive ota vp nbias hold vdd vss

* hold complement
XMhp hold_b hold vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* pre-charge level, on during hold only
XMrs pre_s hold  vss vss sg13_lv_nmos w=4u  l=0.13u      $ switch
XMrn pre   nbias pre_s vss sg13_lv_nmos w=24u l=1u ng=6 $ 6 bias units, 30 uA
XMrp pre   pre   vdd vdd sg13_lv_pmos w=96u l=2u ng=12 $ 6 amplifier mirror units, so pre is the balanced amplifier output

* line booster, on during hold only
XMbp boost  pre    vdd  vdd sg13_lv_pmos w=192u l=2u ng=24 $ twelve mirror units, twice the driver
XMbs vp     hold_b boost vdd sg13_lv_pmos w=16u l=0.13u   $ switch

* amplifier connect, open during hold
XMsn ota   hold_b gate vss sg13_lv_nmos w=1u l=0.13u
XMsp ota   hold   gate vdd sg13_lv_pmos w=2u l=0.13u

* pre-charge switch
XMpn pre   hold   gate vss sg13_lv_nmos w=1u l=0.13u
XMpp pre   hold_b gate vdd sg13_lv_pmos w=2u l=0.13u

*----------------------------------------------------------------------
* Output stage
*----------------------------------------------------------------------
* As in vg_drive, the driver and the sink copy the amplifier's mirror and
* tail, so the amplifier output rests at its balanced level whatever vp
* the full-scale replica needs. A resistive load would move that level
* by tens of millivolts over corners, and the amplifier's gain of about
* 20 at ff_hot turns it into an anchor error of 3 mV.

XMd  vp     gate   vdd  vdd sg13_lv_pmos w=96u l=2u ng=12   $ six mirror units
XMk  vp     nbias  sink vss sg13_lv_nmos w=24u l=1u ng=6    $ six bias units, the driver's balanced current
XMks sink   hold_b vss  vss sg13_lv_nmos w=20u l=0.13u ng=2 $ about 30 ohm

* Miller compensation
XRz  gate   zero   vss      rppd     w=1u  l=7u              $ about 2 kohm, near 1/gm of the driver
XCm  zero   vp     cap_cmim w=40u l=40u                      $ 2.4 pF, the crossover of the resistor-loaded driver with 16 pF

* park, high during hold and while nbias is off
XMpu park   vss    vdd    vdd sg13_lv_pmos w=0.5u l=20u     $ weak pull-up, long so it stays below one bias unit
XMpa park   nbias  park_s vss sg13_lv_nmos w=4u   l=1u      $ one bias unit
XMpb park_s hold_b vss    vss sg13_lv_nmos w=1u   l=0.13u   $ switch

* hold level of the line, and its discharge in power-down
XRl  vp     load_s vss rppd w=1u l=12.3u                    $ 3.3 kohm, vp near 0.3 V at the driver and booster's 90 uA
XMls load_s park   vss vss sg13_lv_nmos w=12u l=0.13u        $ switch, a few mV at 90 uA

* power-down pull-up of the driver gate
XMou off    vss    vdd    vdd sg13_lv_pmos w=0.5u l=20u     $ weak pull-up
XMod off    nbias  vss    vss sg13_lv_nmos w=4u   l=1u      $ one bias unit
XMop alive  off    vdd    vdd sg13_lv_pmos w=1u   l=0.13u
XMon alive  off    vss    vss sg13_lv_nmos w=0.5u l=0.13u
XMgu gate   alive  vdd    vdd sg13_lv_pmos w=1u   l=1u      $ long, for low leakage on the amplifier output
.ends vp_drive
