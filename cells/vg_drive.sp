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

* amplifier connect, open during hold
XMsn ota   hold_b gate vss sg13_lv_nmos w=1u l=0.13u
XMsp ota   hold   gate vdd sg13_lv_pmos w=2u l=0.13u

* pre-charge switch
XMpn pre   hold   gate vss sg13_lv_nmos w=1u l=0.13u
XMpp pre   hold_b gate vdd sg13_lv_pmos w=2u l=0.13u

* driver and line
XMd  vg   gate vdd  vdd sg13_lv_pmos w=64u l=2u ng=8  $ four mirror units, 20 uA at the pre-charge level
XCc  gate vdd  cap_cmim w=73u l=73u                   $ 8 pF dominant pole, zero-loop crossover near 0.6 MHz at tt
XMl  vg   vg   vss  vss sg13_lv_nmos w=2u l=2u         $ VGS 0.56 to 0.60 V at 20 uA over corners, close to the detectors' need
.ends vg_drive
