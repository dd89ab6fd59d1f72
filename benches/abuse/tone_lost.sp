abuse tone_lost: reference tone lost for 1 us and returning
*======================================================================
* tone_lost.sp    core, reference tone off from 2 to 3 us
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core
Venv env 0 0

* The fixture's tone is cancelled by a current equal to its source's
* short-circuit current, so rf_ref sees 0 V behind the same 50 ohm.
Vmute  mute 0 pwl(0 0 2.0u 0 2.0001u 1 3.0u 1 3.0001u 0)
Bmute  rf_ref 0 i = v(tone_s)/50*v(mute)

.save v(out_zero) v(out_full) v(lock) v(out) v(vg) v(vp)

.control
tran 30p 5.5u
wrdata abuse.txt v(out_zero) v(out_full) v(lock) v(out) v(vg) v(vp)
echo "signals out_zero out_full lock out vg vp" > abuse_events.txt
echo "enable 10.05e-9 2.0e-6" >> abuse_events.txt
echo "tone_lost 2.0e-6 3.0e-6" >> abuse_events.txt
echo "tone_returns 3.0e-6 5.5e-6" >> abuse_events.txt
.endc
.end
