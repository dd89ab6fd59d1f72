abuse tone_late: reference tone absent at enable, arriving 3 us late
*======================================================================
* tone_late.sp    whole macro, reference tone 3 us after enable
*======================================================================

.include benches/top_fixture.sp
.param sel0=0 sel1=0 t_arrive=3.2u t_stop=6.2u
Venv env 0 0

* The fixture's tone is cancelled by a current equal to its source's
* short-circuit current, so rf_ref sees 0 V behind the same 50 ohm
* until the tone arrives.
Vmute  mute 0 pwl(0 1 {t_arrive} 1 {t_arrive+100p} 0)
Bmute  rf_ref 0 i = v(tone_s)/50*v(mute)

.save v(xtop.out_zero) v(xtop.out_full) v(ready) v(xtop.lock) v(xtop.vg) v(xtop.vp)

.control
set xtrtol=7
tran 30p 6.2u
wrdata abuse.txt v(xtop.out_zero) v(xtop.out_full) v(ready) v(xtop.lock) v(xtop.vg) v(xtop.vp)
echo "signals out_zero out_full ready lock vg vp" > abuse_events.txt
echo "enable 200.05e-9 3.2e-6" >> abuse_events.txt
echo "tone_arrives 3.2e-6 6.2e-6" >> abuse_events.txt
.endc
.end
