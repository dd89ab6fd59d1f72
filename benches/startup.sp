startup: both anchors from the first enable after power-up
*======================================================================
* startup.sp    anchor settling of the whole macro after power-up
*======================================================================

.include benches/top_fixture.sp
.param sel0=0 sel1=0
Venv env 0 0

* supply from 0 V in 100 ns with no initial condition, reset released
* 30 ns into the ramp, en 1 us after the ramp
.param vdd_start=0 t_ramp=100n t_rst=30n t_en=1.1u

.save v(xtop.out_zero) v(xtop.out_full)

.control
* XSPICE instances lower the truncation-error tolerance to xtrtol, 1 by
* default, which more than doubles the steps under the tone. The core
* testbenches run at 7.
set xtrtol=7
tran 30p 3.7u
wrdata startup.txt v(xtop.out_zero) v(xtop.out_full)
echo "en_s 1.10005e-6" > startup_times.txt
echo "end_s 3.7e-6" >> startup_times.txt
.endc
.end
