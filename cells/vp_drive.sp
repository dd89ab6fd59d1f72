*======================================================================
* vp_drive.sp    load-gate line driver with pre-charge
*======================================================================

.subckt vp_drive ota vp nbias hold en vdd vss

* hold and enable complements
XMhp hold_b hold vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMhn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XMep en_b   en   vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ minimum-length inverter, drives only switch gates
XMen en_b   en   vss vss sg13_lv_nmos w=0.5u l=0.13u

*----------------------------------------------------------------------
* Pre-charge, during hold only
*----------------------------------------------------------------------
* A copy of the driver in diode connection and six bias units act on
* the gate directly, at the amplifier mirror's current density, so the
* gate rises from vss to within 5 mV of its pre-charge level in about
* 250 ns at ss_cold. Every switch sits at a rail, at vp or above the
* sink, because a 1 um transmission gate at the gate's level measures
* 87 kohm at ss_cold.
XMrq ref_s  hold_b vdd   vdd sg13_lv_pmos w=24u l=0.35u       $ switch, 5 to 13 mV at the hold current, short for little charge at release
XMrp gate   gate   ref_s vdd sg13_lv_pmos w=96u l=2u  ng=12   $ six mirror units, a copy of the driver
XMrs gate   hold   sink  vss sg13_lv_nmos w=1u  l=0.13u       $ switch above the sink, so its drop costs no accuracy
XMrn sink   nbias  vss   vss sg13_lv_nmos w=24u l=1u  ng=6    $ six bias units, 30 uA at tt

* Out of hold the copy's source is parked on vp, so the copy is
* reverse-biased and no node floats on the gate. Left floating, the
* source cost the zero loop 6 degrees at ff_hot, and its charge reached
* the gate over a microsecond after release. The park opens with en
* low, where vp sits at vdd.
XMv1 ref_s  hold_b park  vss sg13_lv_nmos w=1u  l=0.13u       $ minimum size: the copy's source charge at release, then leakage
XMv2 park   en     vp    vss sg13_lv_nmos w=1u  l=0.13u

* amplifier connect, open during hold
XMsn ota    hold_b gate  vss sg13_lv_nmos w=1u  l=0.13u
XMsp ota    hold   gate  vdd sg13_lv_pmos w=2u  l=0.13u

*----------------------------------------------------------------------
* Power-down
*----------------------------------------------------------------------
* With en low the gate is held at vss and the line resistor opened, so
* vp sits at vdd with no current and every start, also the first after
* a supply ramp, pre-charges the gate from the same state.
XMo1 gate   en_b   off_s vss sg13_lv_nmos w=1u  l=0.13u       $ stacked pair, 2 nA off at 125 C
XMo2 off_s  en_b   vss   vss sg13_lv_nmos w=1u  l=0.13u
XMrl rl_s   en     vss   vss sg13_lv_nmos w=8u  l=0.13u       $ 80 to 100 ohm, under 1% of the line resistor

* driver and line
XMd  vp   gate vdd  vdd sg13_lv_pmos w=96u l=2u ng=12 $ six mirror units, 30 uA at the pre-charge level
XCc  gate vdd  cap_cmim w=104u l=104u                 $ 16 pF dominant pole, keeps the ff_hot step of the drawn array from ringing
XRl  vp   rl_s vss  rppd w=1u l=37u                   $ 10 kohm, vp near 0.37 V at tt, line pole above 15 MHz
.ends vp_drive
