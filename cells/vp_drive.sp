*======================================================================
* vp_drive.sp    load-gate line driver with pre-charge
*======================================================================

.subckt vp_drive ota vp nbias hold vdd vss

* hold complement
XMhp hold_b hold vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* pre-charge level, on during hold only
XMrs pre_s hold  vss vss sg13_lv_nmos w=4u  l=0.13u      $ switch
XMrn pre   nbias pre_s vss sg13_lv_nmos w=8u l=1u ng=2 $ 2 bias units, 10 uA, slews the compensation cap within the hold
XMrp pre   pre   vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ 2 amplifier mirror units, so pre is the balanced amplifier output

* amplifier connect, open during hold
XMsn ota   hold_b gate vss sg13_lv_nmos w=1u l=0.13u
XMsp ota   hold   gate vdd sg13_lv_pmos w=2u l=0.13u

* pre-charge switch
XMpn pre   hold   gate vss sg13_lv_nmos w=1u l=0.13u
XMpp pre   hold_b gate vdd sg13_lv_pmos w=2u l=0.13u

* driver and line
XMd  vp   gate vdd  vdd sg13_lv_pmos w=96u l=2u ng=12 $ six mirror units, 30 uA at the pre-charge level
XCc  gate vdd  cap_cmim w=104u l=104u                 $ 16 pF dominant pole, keeps the ff_hot step of the drawn array from ringing
XRl  vp   vss  vss  rppd w=1u l=37u                   $ 10 kohm, vp near 0.37 V at tt, line pole above 15 MHz
.ends vp_drive
