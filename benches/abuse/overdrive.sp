abuse overdrive: 1 Vp on the main input for 0.5 us
*======================================================================
* overdrive.sp    core, 1 Vp at rf_in from 2 to 2.5 us
*======================================================================

.include benches/core_fixture.sp
Xcore rf_in rf_ref vref_zero vref_full out lock bias_en hold vg vp nbias
+ out_zero out_full out_zero out_full vdd 0 moudet_core
* Trapezoidal steps stall at the onset of the overdrive (timestep too
* small at vdd), with a 100 ps or a 5 ns envelope edge, so this record
* integrates with Gear.
.option method=gear
Venv env 0 pwl(0 0 2.0u 0 2.005u 1.0 2.5u 1.0 2.505u 0)

.save v(out_zero) v(out_full) v(lock) v(out) v(vg) v(vp)

.control
tran 30p 4.5u
wrdata abuse.txt v(out_zero) v(out_full) v(lock) v(out) v(vg) v(vp)
echo "signals out_zero out_full lock out vg vp" > abuse_events.txt
echo "enable 10.05e-9 2.0e-6" >> abuse_events.txt
echo "overdrive 2.0e-6 2.5e-6" >> abuse_events.txt
echo "overdrive_ends 2.505e-6 4.5e-6" >> abuse_events.txt
.endc
.end
