abuse overdrive: 1 Vp on the main input for 0.5 us
*======================================================================
* overdrive.sp    core, 1 Vp at rf_in from 1.6 to 2.1 us
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core

* Trapezoidal steps stall at the onset of the overdrive (timestep too
* small), as do Gear steps at the default tolerance, so this record runs
* Gear at reltol 1e-4. That doubles its time points, so the overdrive
* starts after a shorter settle than the sweep's.
.option method=gear reltol=1e-4
Venv env 0 pwl(0 0 1.6u 0 1.605u 1.0 2.1u 1.0 2.105u 0)

.save v(out_zero) v(out_full) v(lock) v(out) v(vg) v(vp)

.control
tran 30p 3.8u
wrdata abuse.txt v(out_zero) v(out_full) v(lock) v(out) v(vg) v(vp)
echo "signals out_zero out_full lock out vg vp" > abuse_events.txt
echo "enable 10.05e-9 1.6e-6" >> abuse_events.txt
echo "overdrive 1.6e-6 2.105e-6" >> abuse_events.txt
echo "overdrive_ends 2.105e-6 3.8e-6" >> abuse_events.txt
.endc
.end
